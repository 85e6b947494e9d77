"""Unit benches of the logic (rtl/), compiled with Icarus Verilog and run.

Each bench under rtl/tb/ is self-checking: it prints one PASS or FAIL line
a check and ends with "ALL PASS <bench>". A test here fails on any FAIL
line, on a missing final line, on a compile error, or when iverilog or vvp
is not installed (a check that can't run fails; it is never skipped).

  tb_accum  ratio exactly N over 2^20 ticks, carry pattern at 0.7, dtc =
            floor(acc * gain / 2^20), integer mode, DTC off, the pipeline's
            alignment with the divider contract, no x after reset
  tb_lms    exact LMS steps both ways, hold, load, clamps, the running-mean
            centre, convergence from 10 % low and 10 % high, a swapped sign
            running away, no drift under a constant sign, no x after reset
  tb_cosim  the d_cosim wrapper's vector bit order, its defines, no x after
            reset; built twice, once with the defaults and once with -D
"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PRODUCT = [RTL / "rafin_accum.sv", RTL / "rafin_lms.sv", RTL / "rafin_cosim.sv"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed: the logic's benches cannot run"
    return path


def build_and_run(tmp_path, bench, sources, defines=()):
    """Compile one bench with iverilog -g2012 and run it with vvp."""
    vvp_file = tmp_path / f"{bench}.vvp"
    argv = [tool("iverilog"), "-g2012", "-Wall", "-s", bench, "-o", str(vvp_file)]
    argv += [f"-D{d}" for d in defines]
    argv += [str(s) for s in sources]
    built = subprocess.run(argv, capture_output=True, text=True)
    assert built.returncode == 0, f"iverilog failed:\n{built.stdout}{built.stderr}"
    ran = subprocess.run([tool("vvp"), "-n", str(vvp_file)], capture_output=True, text=True,
                         cwd=tmp_path)
    out = ran.stdout + ran.stderr
    assert ran.returncode == 0, f"vvp failed:\n{out}"
    return out


def assert_all_pass(out, bench):
    fails = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert not fails, "\n".join(fails) + "\n\n" + out
    passes = [line for line in out.splitlines() if line.startswith("PASS")]
    assert passes, f"no check ran:\n{out}"
    assert f"ALL PASS {bench}" in out, f"{bench} did not finish:\n{out}"
    return passes


def test_accum(tmp_path):
    """rafin_accum: mean ratio, carry pattern, dtc scaling, pipeline alignment, reset."""
    out = build_and_run(tmp_path, "tb_accum", [RTL / "rafin_accum.sv", RTL / "tb" / "tb_accum.sv"])
    passes = assert_all_pass(out, "tb_accum")
    # every check named in the bench's header ran
    for name in ("reset", "ratio", "carry", "dtc", "integer", "dtc_en", "align"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"


def test_lms(tmp_path):
    """rafin_lms: direction of the update for both signs, clamps, convergence, reset."""
    out = build_and_run(tmp_path, "tb_lms",
                        [RTL / "rafin_accum.sv", RTL / "rafin_lms.sv", RTL / "tb" / "tb_lms.sv"])
    passes = assert_all_pass(out, "tb_lms")
    for name in ("reset", "step", "hold", "clamp", "centre", "loop", "offset"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"


def test_cosim_defaults(tmp_path):
    """rafin_cosim: vector order and the default settings."""
    out = build_and_run(tmp_path, "tb_cosim", PRODUCT + [RTL / "tb" / "tb_cosim.sv"])
    assert_all_pass(out, "tb_cosim")
    assert "INFO defines: band=8 icp=7 hold=0 bias_en=1 p=12" in out, out


def test_cosim_defines(tmp_path):
    """rafin_cosim: the RAFIN_* defines reach the outputs."""
    out = build_and_run(tmp_path, "tb_cosim", PRODUCT + [RTL / "tb" / "tb_cosim.sv"],
                        defines=["RAFIN_BAND=3", "RAFIN_ICP=12", "RAFIN_HOLD=1", "RAFIN_NINT=29"])
    assert_all_pass(out, "tb_cosim")
    assert "INFO defines: band=3 icp=12 hold=1 bias_en=1 p=13" in out, out


def test_cosim_top_builds(tmp_path):
    """The d_cosim image builds as ngspice loads it: rafin_cosim as the only root."""
    vvp_file = tmp_path / "rafin_cosim.vvp"
    argv = [tool("iverilog"), "-g2012", "-Wall", "-s", "rafin_cosim", "-o", str(vvp_file)]
    built = subprocess.run(argv + [str(s) for s in PRODUCT], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert "warning" not in (built.stdout + built.stderr).lower(), built.stdout + built.stderr
    text = vvp_file.read_text(errors="replace")
    # the shim advances Icarus in units of the time unit: 1 ps precision
    assert ":vpi_time_precision - 12;" in text, "rafin_cosim lost its 1 ps timescale"
    roots = [line for line in text.splitlines() if ".scope module" in line and ", S_" not in line]
    assert len(roots) == 1 and '"rafin_cosim"' in roots[0], roots


@pytest.mark.parametrize("bad", ["missing_module", "syntax", "prints_fail", "no_end"])
def test_harness_fails_on_broken_source(tmp_path, bad):
    """The harness reports a broken bench as a failure, not a pass."""
    src = tmp_path / "tb_broken.sv"
    if bad == "missing_module":
        src.write_text("module tb_broken; rafin_nothing u(); initial $finish; endmodule\n")
    elif bad == "syntax":
        src.write_text("module tb_broken; initial begin $display(\"PASS x\") end endmodule\n")
    elif bad == "prints_fail":
        src.write_text('module tb_broken; initial begin $display("PASS a"); $display("FAIL b");'
                       ' $display("ALL PASS tb_broken"); $finish; end endmodule\n')
    else:
        src.write_text('module tb_broken; initial begin $display("PASS a"); $finish; end endmodule\n')
    with pytest.raises(AssertionError):
        out = build_and_run(tmp_path, "tb_broken", [src])
        assert_all_pass(out, "tb_broken")
