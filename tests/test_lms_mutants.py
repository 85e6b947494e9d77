"""The LMS's unit bench (rtl/tb/tb_lms.sv) catches a wrong LMS: each test
copies rtl/ into a temporary folder, applies one deliberate test bug from
tests/cases/ to the copy's rafin_lms.sv with `patch -p1`, runs tb_lms on
the copy, and asserts that it fails where it must. The project's rtl/ is
never touched. The unpatched copy must pass, so that a failure comes from
the patch and not from the copying.

  lms_sign_reversed.patch   the update -sgn * d (the flop's q the wrong way
                            round, as tests/faults/logic_lms_sign.patch
                            plants for the logic bench)
  lms_regressor_half.patch  the former regressor res - 1/2 (res - 2^19) in
                            place of res - res_prev: a regressor of the
                            wrong phase near integer N

What each gave on its copy (tb_lms, Icarus 13.0, 2026-12-21 06:40 UTC):
  unpatched copy            ALL PASS; loop_int ends +0.190 % (from +30 %)
                            and -0.295 % (from -30 %) of the optimum
  lms_sign_reversed         FAILED tb_lms: 27 checks: every exact step
                            (step, round, bigstep, clamp, gear, iir,
                            offset), the phase model's loop from 10 % low
                            and high (-57 %, +57 %) and with the sign
                            swapped (it converges instead of running
                            away), loop_gear, loop_big, and both loop_int
                            runs (+60.0 %, -59.9 %)
  lms_regressor_half        FAILED tb_lms: 19 checks: the constant residue
                            (0.75 moves the gain 20480 LSB in 5 ticks),
                            the exact steps, round, period, bigstep,
                            offset, gear, iir, and both loop_int runs, the
                            gain at a clamp: +111.6 % (GAIN_MAX) from +30 %
                            and -73.6 % (GAIN_MIN) from -30 %; the phase
                            model's loops at N = 28.7 (loop, loop_gear,
                            loop_big: a first-order accumulation of the
                            error, no loop filter) pass with it, so the
                            closed loop near integer N is the check that
                            tells a regressor of the wrong phase
The logic bench (`signoff sim signoff/rafin.toml logic`, cocotb against
the plant, model) on a scratch worktree of the same commit with each patch
applied to its rtl/, 2026-12-21: with the sign reversed
(tests/faults/logic_lms_sign.patch, 06:49-06:51 UTC) failures = 4
(test_lms_plus30, test_lms_minus30, test_trim_offset and
test_lms_near_integer); with the regressor res - 1/2 (06:51-06:53 UTC)
failures = 1, test_lms_near_integer alone (+111.5 % and -73.5 % at the
end), the N = 29.25 tests passing (0.04 % from +-30 %).
A check that cannot run (no iverilog, vvp or patch; a patch that does not
apply) fails.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_rtl import LMS_CHECKS, RTL, assert_all_pass, run_tb_lms, tool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def patched_copy(tmp_path, patch_name=None):
    """rtl/ copied to tmp_path/copy/rtl, with tests/cases/<patch_name>
    applied by `patch -p1` (none: the plain copy); returns the copy's rtl."""
    top = tmp_path / "copy"
    shutil.copytree(RTL, top / "rtl")
    if patch_name is None:
        return top / "rtl"
    patch_file = CASES / patch_name
    text = patch_file.read_text()
    assert text.startswith("This is a deliberate test bug"), f"{patch_file}: its first line must say so"
    before = (top / "rtl" / "rafin_lms.sv").read_text()
    done = subprocess.run([tool("patch"), "-p1", "--forward", "--batch", "-i", str(patch_file)], cwd=top,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch_name} does not apply:\n{done.stdout}{done.stderr}"
    after = (top / "rtl" / "rafin_lms.sv").read_text()
    assert after != before, f"{patch_name} changed nothing"
    assert (RTL / "rafin_lms.sv").read_text() == before, "the project's rafin_lms.sv changed"
    return top / "rtl"


def fail_lines(out, name):
    return [line for line in out.splitlines() if line.startswith(f"FAIL {name}:")]


def loop_int_errors(out):
    """The end errors (%) that tb_lms's loop_int lines print, in run order."""
    return [float(x) for x in re.findall(r"^(?:PASS|FAIL) loop_int: .*?\(([-+0-9.]+) %\) after", out, re.M)]


def test_unpatched_copy_passes(tmp_path):
    """The plain copy of rtl/ passes tb_lms, loop_int within 2 %."""
    out = run_tb_lms(tmp_path, patched_copy(tmp_path))
    passes = assert_all_pass(out, "tb_lms")
    for name in LMS_CHECKS:
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    errs = loop_int_errors(out)
    assert len(errs) == 2 and all(abs(e) < 2.0 for e in errs), errs


def test_sign_reversed_fails(tmp_path):
    """With the update's sign reversed tb_lms fails: its exact steps, the
    phase model's loop from both sides, and both runs of loop_int."""
    out = run_tb_lms(tmp_path, patched_copy(tmp_path, "lms_sign_reversed.patch"))
    assert "ALL PASS tb_lms" not in out and "FAILED tb_lms" in out, out
    assert len(fail_lines(out, "step")) >= 4, out
    assert len(fail_lines(out, "loop")) >= 2, out
    assert len(fail_lines(out, "loop_int")) == 2, out
    with pytest.raises(AssertionError):
        assert_all_pass(out, "tb_lms")


def test_regressor_half_fails_near_integer(tmp_path):
    """With the regressor res - 1/2 tb_lms's closed loop near integer N
    (loop_int, N = 28.9958) fails from +30 % and from -30 %: the gain ends
    more than 2 % off the optimum, on the side it started."""
    out = run_tb_lms(tmp_path, patched_copy(tmp_path, "lms_regressor_half.patch"))
    assert "ALL PASS tb_lms" not in out and "FAILED tb_lms" in out, out
    assert len(fail_lines(out, "loop_int")) == 2, out
    errs = loop_int_errors(out)
    assert len(errs) == 2 and errs[0] > 2.0 and errs[1] < -2.0, errs


def test_patches_apply_to_the_committed_lms(tmp_path):
    """Each patch of the mutant tests and the logic bench's fault patch
    applies to the committed rafin_lms.sv (patch -p1 --dry-run on a copy)
    and says first that it is a deliberate test bug."""
    top = tmp_path / "copy"
    shutil.copytree(RTL, top / "rtl")
    for patch_file in (CASES / "lms_sign_reversed.patch", CASES / "lms_regressor_half.patch",
                       ROOT / "tests" / "faults" / "logic_lms_sign.patch"):
        assert patch_file.read_text().startswith("This is a deliberate test bug"), patch_file
        done = subprocess.run([tool("patch"), "-p1", "--dry-run", "--forward", "--batch", "-i", str(patch_file)],
                              cwd=top, capture_output=True, text=True)
        assert done.returncode == 0, f"{patch_file.name}:\n{done.stdout}{done.stderr}"
        assert "offset" not in done.stdout and "fuzz" not in done.stdout, f"{patch_file.name}: {done.stdout}"
