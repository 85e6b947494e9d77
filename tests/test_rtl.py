"""Unit benches of the logic (rtl/), compiled with Icarus Verilog and run.

Each bench under rtl/tb/ is self-checking: it prints one PASS or FAIL line
a check and ends with "ALL PASS <bench>" (the check and the final line come
from rtl/tb/tb_common.svh, which every bench includes). A test here fails on
any FAIL line, on a missing final line, on a compile error, or when iverilog
or vvp is not installed (a check that can't run fails; it is never skipped).

  tb_accum  ratio exactly N over 2^20 ticks, carry pattern at 0.7, dtc =
            C0 + floor((acc - 1/2) gain) with C0 = 128 (known codes, and
            5000 ticks of random gains against 64-bit arithmetic), code C0
            in reset, in integer mode and with the DTC off, the pipeline's
            alignment with the divider contract, no x after reset
  tb_lms    the regressor d = res - res_prev: no update for a constant
            residue, exact steps both ways, the rounding to nearest, a
            constant sign over whole residue periods leaving the gain, the
            big steps, hold, load, clamps, the calibration's centred
            regressor res - 2^19 (known steps, rounding, the mean of x over
            a period, clamps), gears, smoother, convergence from
            10 % and 30 % in a phase model at N = 28.7, a swapped sign
            running away, and a closed type-II loop at N = 28.9958 with the
            flop's trim (loop_int: within 2 % from +-30 %), no x after reset
  tb_trim   the flop's offset trim (rafin_trim): one step every T signs of
            a kind, T by gear, no step from a balanced sign, clamps, hold,
            en, load, and a flop model trimmed from -6.4 and +4 ps to within
            about a code, with the sign swapped running to a rail
  tb_trim_dec the decode of the trim code into the flop's 11 trim nets
            (rafin_trim_dec): the units on each side for every code 0..63,
            a swapped side caught; its table is rafin.sign.trim_nets'
  tb_cosim  the d_cosim wrapper's vector bit order, its defines, no x after
            reset, the DTC codes about C0, the sign's effect on the LMS;
            built twice, once with the defaults and once with -D
  tb_regs   every register's reset value (non-default parameters), write and
            read back, the one-cycle pulses, status fields, unmapped reads
  tb_seq    the band search to every band 0..15, its timing in reference
            cycles, the edge bands within and beyond the tolerance (band_fail),
            the preset start, a restart, the near-integer channel's CAL and
            SWITCH states before RUN
  tb_cal    the LMS's calibration channel for near-integer N (rafin_cal and
            rafin_core): NEAR at the band's edges, the calibration word and
            integer on both sides, the phases' tick counts, the scaled gain against the
            formula (both signs of D, both clamps, random pairs; checked
            again here in Python), the tracking gear after the load, the
            lms_off and restart paths, and channels that are not NEAR left
            as they were
  tb_range  the DTC's range calibration (rafin_range and rafin_core): the
            pick and the rescaled gain against the rule (known pairs, two
            exact ties, 300 random; checked again here against
            rafin.range_cal), the 46 ticks from the trigger to the load,
            the range output a tick after the load with the first code from
            the new gain, the pick once a start, hold, the LMS off in the
            middle, the trigger at the acquisition gear's end in rafin_core,
            the LMS and the trim held meanwhile, the short acquisition gear
            after it, RANGE and STATUS[15], a held core as the free one up
            to its pick, and a near-integer channel whose CAL ends inside the
            pick (the product after the load)
  tb_lockdet lock after lock_count clean cycles, a one-cycle glitch held,
            loss of lock, re-acquisition, the phase window, frequency errors
  tb_core   rafin_core and rafin_core_cosim: no x or z on any output in or
            after reset, the pump table read through the register port,
            integer mode (DTC code C0 = 128), the mean ratio, lock within 20
            cycles from presets, the gain snapshot, the wrapper's bit order
  tb_core_sig rafin_core_cosim's outputs over 30000 divider ticks folded into
            a signature: channels that are not near integer (N = 28.7 in
            three settings, 29.25) give the signature of the logic before the
            calibration channel (commit 6409f14), N = 28.9958 does not, nor
            N = 28.7 from the band search with the range's pick free
  and rafin_core_cosim once more through ngspice's d_cosim (Icarus), as a
  loop deck would load it: its output nodes in the documented order, and
  lock 12-14 reference cycles after the release (ngspice must be installed)
"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from rafin import sign  # noqa: E402
from rafin.sign import TRIM_NETS  # noqa: E402
RTL = ROOT / "rtl"
PRODUCT = [RTL / "rafin_accum.sv", RTL / "rafin_lms.sv", RTL / "rafin_cosim.sv"]
CORE = [RTL / f"{m}.sv" for m in ("rafin_accum", "rafin_lms", "rafin_regs", "rafin_seq", "rafin_lockdet",
                                  "rafin_core", "rafin_core_cosim")]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed: the logic's benches cannot run"
    return path


def build_and_run(tmp_path, bench, sources, defines=(), include=RTL / "tb"):
    """Compile one bench with iverilog -g2012 and run it with vvp (include:
    the folder of tb_common.svh)."""
    vvp_file = tmp_path / f"{bench}.vvp"
    argv = [tool("iverilog"), "-g2012", "-Wall", "-I", str(include), "-s", bench, "-o", str(vvp_file)]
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


LMS_CHECKS = ("reset", "step", "round", "period", "bigstep", "hold", "clamp", "centred", "loop", "offset", "gear", "iir",
              "loop_gear", "loop_big", "loop_int")


def run_tb_lms(tmp_path, rtl=RTL):
    """tb_lms built from the logic and the bench under `rtl` (the project's
    rtl/, or a copy of it)."""
    return build_and_run(tmp_path, "tb_lms", [rtl / "rafin_accum.sv", rtl / "rafin_lms.sv", rtl / "tb" / "tb_lms.sv"],
                         include=rtl / "tb")


def test_lms(tmp_path):
    """rafin_lms: the first-difference regressor's exact steps and rounding,
    a constant sign over whole periods, clamps, gears, smoother, convergence
    in the phase model and in the closed loop near integer N, reset."""
    out = run_tb_lms(tmp_path)
    passes = assert_all_pass(out, "tb_lms")
    for name in LMS_CHECKS:
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    assert sum(p.startswith("PASS loop_int:") for p in passes) == 2, out
    assert "PASS step: a constant residue 0.75 (d = 0) leaves the gain: 0 LSB after 5 ticks of sign 1, 0 after" in out, out


def tb_loop_constants(path=RTL / "tb" / "tb_lms.sv"):
    """The PHIij and B1 localparams that tb_lms (or a copy at `path`) types in for loop_int."""
    import re
    text = Path(path).read_text()
    found = dict(re.findall(r"\b(PHI[0-3][0-3]|B1) = ([-+0-9.eE]+)", text))
    assert len(found) == 13, sorted(found)
    return {k: float(v) for k, v in found.items()}


def test_lms_loop_constants(tmp_path):
    """tb_lms's loop_int matrix is rafin.model.LoopSim's for the loop it
    names (filter as built with tt's 284.872 fF of varactor, Kvco 160 MHz/V,
    224.8 uA, N = 28 + 1044172 / 2^20, 125 MHz): each typed-in entry within
    1e-12 of LoopSim's (relative), phi's last column (0, 0, 0, 1) implied;
    that loop's unity gain 1.3-1.6 MHz at 50-58 deg."""
    import re
    from rafin.model import LoopParams, LoopSim, loop_figures
    text = (ROOT / "tests" / "cases" / "vco_tuning_tt.csv").read_text()
    cvar = float(re.search(r"^# cvctrl_ff = ([-+0-9.eE]+)", text, re.M).group(1)) * 1e-15
    assert cvar == pytest.approx(284.872e-15, rel=1e-9)
    p = LoopParams(fref=125e6, n=28 + 1044172 / 2**20, ieff=224.8e-6, kvco=160e6, r1=8e3, c1=75.09e-12,
                   c2=3.602e-12, r3=15e3, c3=0.8e-12 + cvar)
    sim = LoopSim(p)
    got = tb_loop_constants()
    for i in range(4):
        for j in range(3):
            assert got[f"PHI{i}{j}"] == pytest.approx(sim.phi[i, j], rel=1e-12, abs=0), (i, j)
    assert list(sim.phi[:, 3]) == [0.0, 0.0, 0.0, 1.0]
    assert list(sim.b) == [0.0, pytest.approx(got["B1"], rel=1e-12), 0.0, 0.0]
    fig = loop_figures(p)
    assert 1.3e6 < fig["fc_hz"] < 1.6e6 and 50 < fig["pm_deg"] < 58, fig
    assert loop_constant_misses(got, p) == []
    # A garbled constant fails the known values (the former check here, that
    # PHI31 x 1.01 differs from LoopSim's PHI31, could not fail whatever the
    # bench typed in). Tried on a copy of tb_lms.sv with PHI31 1 % off: its
    # phase row's sum reads 1.8e-3 off and the copy fails; PHI12 1 % off fails
    # the charge and the uniform rows, B1 1 % off fails ieff / C2.
    text = (RTL / "tb" / "tb_lms.sv").read_text()
    for name, want in (("PHI31", ["phase row"]), ("PHI12", ["charge", "uniform"]), ("B1", ["b1"])):
        typed = re.search(rf"\b{name} = ([-+0-9.eE]+)", text).group(1)
        copy = tmp_path / f"tb_lms_{name}.sv"
        copy.write_text(text.replace(f"{name} = {typed}", f"{name} = {float(typed) * 1.01!r}"))
        garbled = tb_loop_constants(copy)
        assert garbled[name] != got[name] and loop_constant_misses(garbled, p) == want, (name, garbled[name])


def loop_constant_misses(got, p):
    """The known values that tb_lms's typed-in PHIij and B1 (`got`) miss,
    for the loop p (rafin.model.LoopParams), each from the circuit and not
    from LoopSim: "charge" (the filter has no DC path to ground, so with no
    pump current C1 v1 + C2 vcp + C3 vctrl is kept over a period: column by
    column, sum_i C_i PHIij = C_j), "uniform" (equal voltages on the three
    capacitors stay: each of rows 0-2 sums to 1), "phase row" (a control
    voltage offset v on all three makes the VCO Kvco v fast for the whole
    period, so the feedback edge comes Kvco v Tref / (N fref) earlier:
    PHI30 + PHI31 + PHI32 = -Kvco / (N fref^2)), "b1" (an edge error's
    charge lands on C2: B1 = ieff / C2). Each within 1e-9 relative."""
    caps = [p.c1, p.c2, p.c3]
    ph = [[got[f"PHI{i}{j}"] for j in range(3)] for i in range(4)]
    misses = []
    if any(abs(sum(caps[i] * ph[i][j] for i in range(3)) / caps[j] - 1) > 1e-9 for j in range(3)):
        misses.append("charge")
    if any(abs(sum(ph[i]) - 1) > 1e-9 for i in range(3)):
        misses.append("uniform")
    if abs(sum(ph[3]) / (-p.kvco / (p.n * p.fref**2)) - 1) > 1e-9:
        misses.append("phase row")
    if abs(got["B1"] / (p.ieff / p.c2) - 1) > 1e-9:
        misses.append("b1")
    return misses


def test_trim(tmp_path):
    """rafin_trim: step every T signs, gears, clamps, hold and load, a trimmed flop model."""
    out = build_and_run(tmp_path, "tb_trim", [RTL / "rafin_lms.sv", RTL / "tb" / "tb_trim.sv"])
    passes = assert_all_pass(out, "tb_trim")
    for name in ("reset", "count", "gear", "clamp", "hold", "loop"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    assert "PASS loop: the sign swapped runs to a rail" in out, out


def rtl_trim_table(tmp_path):
    """tb_trim_dec's table of rafin_trim_dec: code -> {net: level}."""
    out = build_and_run(tmp_path, "tb_trim_dec", [RTL / "rafin_lms.sv", RTL / "tb" / "tb_trim_dec.sv"])
    passes = assert_all_pass(out, "tb_trim_dec")
    for name in ("units", "swap"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    table = {}
    for line in out.splitlines():
        if line.startswith("TABLE "):
            _, code, sa, sax, sb = line.split()
            assert len(sa) == 5 and len(sax) == 1 and len(sb) == 5, line
            levels = {f"sa{k}": int(sa[4 - k]) for k in range(5)}
            levels["sax"] = int(sax)
            levels |= {f"sb{k}": int(sb[4 - k]) for k in range(5)}
            table[int(code)] = levels
    assert sorted(table) == list(range(64)), sorted(table)
    return table


def units_right(table):
    """The codes of `table` (code -> nets) whose units (ya, yb) are wrong:
    32 - code on ya below 32, code - 32 on yb above, none at 32."""
    wrong = []
    for code, levels in table.items():
        want = (32 - code, 0) if code < 32 else (0, code - 32)
        if sign.trim_units(levels) != want:
            wrong.append(code)
    return wrong


def test_trim_dec(tmp_path):
    """rafin_trim_dec: every code 0..63 puts 32 - code units on ya (below 32),
    code - 32 on yb (above), none at 32; the bench's table is the Python
    decode's (rafin.sign.trim_nets), and a table with the sides swapped fails."""
    table = rtl_trim_table(tmp_path)
    assert units_right(table) == []
    assert all(table[c] == sign.trim_nets(c) for c in range(64)), \
        [c for c in range(64) if table[c] != sign.trim_nets(c)]
    assert table[32] == {n: 1 for n in TRIM_NETS}
    # the sides swapped (sa_k <-> sb_k, sax to yb's side: ya's extra unit gone)
    swapped = {c: {**{f"sa{k}": v[f"sb{k}"] for k in range(5)}, "sax": 1,
                   **{f"sb{k}": v[f"sa{k}"] for k in range(5)}} for c, v in table.items()}
    assert len(units_right(swapped)) == 63
    # one bit off in one code fails too
    broken = {c: dict(v) for c, v in table.items()}
    broken[45]["sb3"] ^= 1
    assert units_right(broken) == [45]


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


@pytest.mark.parametrize("top, sources", [("rafin_cosim", PRODUCT), ("rafin_core_cosim", CORE)])
def test_cosim_top_builds(tmp_path, top, sources):
    """Each d_cosim image (rafin_cosim; the whole logic's rafin_core_cosim) builds
    as ngspice loads it: no warning, the wrapper the only root, 1 ps."""
    vvp_file = tmp_path / f"{top}.vvp"
    argv = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(vvp_file)]
    built = subprocess.run(argv + [str(s) for s in sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert "warning" not in (built.stdout + built.stderr).lower(), built.stdout + built.stderr
    text = vvp_file.read_text(errors="replace")
    # the shim advances Icarus in units of the time unit: 1 ps precision
    assert ":vpi_time_precision - 12;" in text, f"{top} lost its 1 ps timescale"
    roots = [line for line in text.splitlines() if ".scope module" in line and ", S_" not in line]
    assert len(roots) == 1 and f'"{top}"' in roots[0], roots


def test_regs(tmp_path):
    """rafin_regs: reset values, write and read back, pulses, status."""
    out = build_and_run(tmp_path, "tb_regs", [RTL / "rafin_regs.sv", RTL / "tb" / "tb_regs.sv"])
    passes = assert_all_pass(out, "tb_regs")
    for name in ("reset", "trim", "write", "pulse", "status"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    assert "PASS status: in_cal in STATUS[13], near in STATUS[14]" in out, out


def test_seq(tmp_path):
    """rafin_seq: band search to every band, timing, band_fail, presets, restart."""
    out = build_and_run(tmp_path, "tb_seq", [RTL / "rafin_seq.sv", RTL / "tb" / "tb_seq.sv"])
    passes = assert_all_pass(out, "tb_seq")
    for name in ("reset", "search", "timing", "edge", "preset", "restart"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    assert "PASS edge: 3 steps below band 0" in out and "PASS edge: 3 steps above band 15" in out, out
    assert sum(p.startswith("PASS cal:") for p in passes) == 3, out


def cal_formula(k, f):
    """The scaled gain of the calibration rule, in Python integers (>> is
    floor for negative numbers too): clamp(K + ((K D 2260) >> 36)) to
    2097152..16777215, D = (N_cal - N_t) x 2^20 = 7 x 2^17 - f - (2^20 when
    f < 2^19): the calibration channel N_cal = M - 1/8 below the integer M
    nearest N, the word 7 x 2^17 on both sides and the integer nint - 1 for
    a channel just above the integer (f < 2^19)."""
    d = 7 * 2**17 - f - (2**20 if f < 2**19 else 0)
    return min(max(k + ((k * d * 2260) >> 36), 2097152), 16777215)


def test_cal_formula_known_values():
    """The Python formula's known answers, worked by hand: 122.2 codes at
    f = 629 with nint 29 (N_cal = 28.875, D = -(131072 + 629) = -131701)
    lose 34688 LSB (the floor of 8008499 x -131701 x 2260 / 2^36 =
    -34687.16), within 4 LSB of the exact N_cal / N_t (-34684.3; 29 stands
    for N_t = 29.0006); at f = 1048408 with nint 28 (N_cal = 28.875,
    D = 917504 - 1048408 = -130904) it loses 34478 (the floor of -34477.25;
    exact -34475.3); the clamps hold at both ends (GAIN_MAX needs D > 0,
    which no NEAR channel has: f = 3/4, D = +2^17)."""
    assert cal_formula(8008499, 629) == 8008499 - 34688
    assert abs(8008499 * ((28 + 7 / 8) / (29 + 629 / 2**20) - 1) + 34688) < 4
    assert cal_formula(8008499, 1048408) == 8008499 - 34478
    assert abs(8008499 * ((28 + 7 / 8) / (28 + 1048408 / 2**20) - 1) + 34478) < 3
    assert cal_formula(16777215, 786432) == 16777215 and cal_formula(2097152, 2**20 - 1) == 2097152
    assert cal_formula(2097152, 1) == 2097152 and cal_formula(16700000, 786432) < 16777215
    # a truncating shift (toward zero) would give -34687 and -34477
    assert -((8008499 * 131701 * 2260) >> 36) == -34687
    assert -((8008499 * 130904 * 2260) >> 36) == -34477
    # the wrong variants: D without the 2^20 term (917504 - 629 > 0) gains
    # instead of losing; the former word 1/8 above the integer (D = 2^17 - f)
    # gains too. Each, and a truncating shift (int of the quotient), tried on
    # a copy of cal_formula (2026-12-22), fails this test
    assert 8008499 + ((8008499 * (917504 - 629) * 2260) >> 36) != cal_formula(8008499, 629)
    assert 8008499 + ((8008499 * (2**17 - 629) * 2260) >> 36) != cal_formula(8008499, 629)


def test_cal(tmp_path):
    """The calibration channel (tb_cal): every check of the bench's header
    passes, and every K_t that the bench printed (CALLOAD K_c f K_t: 302
    loads of rafin_cal alone, 2 of rafin_core) is cal_formula's."""
    out = build_and_run(tmp_path, "tb_cal", CORE[:-1] + [RTL / "tb" / "tb_cal.sv"])
    passes = assert_all_pass(out, "tb_cal")
    for name in ("seq", "load", "word", "abort", "near", "core", "lms_off", "plain"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    loads = [tuple(int(x) for x in line.split()[1:]) for line in out.splitlines() if line.startswith("CALLOAD ")]
    assert len(loads) == 304, len(loads)
    wrong = [(k, f, kt) for k, f, kt in loads if kt != cal_formula(k, f)]
    assert wrong == [], wrong[:5]
    # both signs of D and both clamps among them
    assert any(f < 2**19 for _, f, _ in loads) and any(f >= 2**19 for _, f, _ in loads)
    assert any(kt == 16777215 and k < kt for k, _, kt in loads) and any(kt == 2097152 and k > kt for k, _, kt in loads)


def test_range(tmp_path):
    """The DTC's range calibration (tb_range): every check of the bench's
    header passes, and every load that the bench printed (RANGELOAD K r r'
    K': 311 of rafin_range alone, 1 of rafin_core) is rafin.range_cal's,
    the two exact ties among them picking the smaller range; the
    near-integer core's calibration load (CALLOAD) is cal_formula's."""
    from rafin.range_cal import range_cal_q16
    out = build_and_run(tmp_path, "tb_range", CORE[:-1] + [RTL / "tb" / "tb_range.sv"])
    passes = assert_all_pass(out, "tb_range")
    for name in ("reset", "load", "once", "hold", "abort", "preset", "core", "code", "held", "near"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    loads = [tuple(int(x) for x in line.split()[1:]) for line in out.splitlines() if line.startswith("RANGELOAD ")]
    assert len(loads) == 312, len(loads)
    wrong = [(k, r, rp, kp) for k, r, rp, kp in loads if (rp, kp) != range_cal_q16(k, r)]
    assert wrong == [], wrong[:5]
    assert (13631488, 2, 0, 11359573) in loads and (7340032, 2, 9, 11621717) in loads
    # the corners' gains at range 0 (tt 122.3, ss 83.0, ff 187.1 codes)
    assert (8015053, 0, 5, 12022580) in loads and (5439488, 0, 12, 11966874) in loads
    assert (12261990, 0, 0, 12261990) in loads
    cal = [tuple(int(x) for x in line.split()[1:]) for line in out.splitlines() if line.startswith("CALLOAD ")]
    assert len(cal) == 1 and cal[0][2] == cal_formula(cal[0][0], cal[0][1]), cal


def test_lockdet(tmp_path):
    """rafin_lockdet: lock, glitch, loss of lock, re-acquisition, window, frequency."""
    out = build_and_run(tmp_path, "tb_lockdet", [RTL / "rafin_lockdet.sv", RTL / "tb" / "tb_lockdet.sv"])
    passes = assert_all_pass(out, "tb_lockdet")
    for name in ("reset", "off", "lock", "glitch", "lol", "reacq", "window", "freq"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"


def test_core(tmp_path):
    """rafin_core and rafin_core_cosim: reset, registers, modes, preset lock, bit order."""
    out = build_and_run(tmp_path, "tb_core", CORE + [RTL / "tb" / "tb_core.sv"])
    passes = assert_all_pass(out, "tb_core")
    for name in ("reset", "regs", "integer", "frac", "preset", "snap", "wrap", "trim"):
        assert any(p.startswith(f"PASS {name}:") for p in passes), f"check {name} missing:\n{out}"
    assert "PASS reset: 0 unknown bits after release" in out, out


@pytest.mark.parametrize("bad", ["missing_module", "syntax", "prints_fail", "no_end", "check_fails"])
def test_harness_fails_on_broken_source(tmp_path, bad):
    """The harness reports a broken bench as a failure, not a pass; a failed
    check() of tb_common.svh fails the bench."""
    src = tmp_path / "tb_broken.sv"
    if bad == "missing_module":
        src.write_text("module tb_broken; rafin_nothing u(); initial $finish; endmodule\n")
    elif bad == "syntax":
        src.write_text("module tb_broken; initial begin $display(\"PASS x\") end endmodule\n")
    elif bad == "prints_fail":
        src.write_text('module tb_broken; initial begin $display("PASS a"); $display("FAIL b");'
                       ' $display("ALL PASS tb_broken"); $finish; end endmodule\n')
    elif bad == "no_end":
        src.write_text('module tb_broken; initial begin $display("PASS a"); $finish; end endmodule\n')
    else:
        src.write_text('module tb_broken;\n`include "tb_common.svh"\n'
                       'initial begin check(1\'b1, "a"); check(1\'b0, "b"); finish_bench("tb_broken"); end\n'
                       'endmodule\n')
        # it builds and runs: what fails is the check, not a missing include
        out = build_and_run(tmp_path, "tb_broken", [src])
        assert "FAIL b" in out and "FAILED tb_broken: 1 checks" in out and "ALL PASS" not in out, out
    with pytest.raises(AssertionError):
        out = build_and_run(tmp_path, "tb_broken", [src])
        assert_all_pass(out, "tb_broken")


NGSPICE_DECK = """* d_cosim check of rafin_core_cosim: ideal clocks, the reference at 125 MHz,
* the divider's edge 0.5 ns before it (a locked loop), reset released at 20 ns
vsign sign 0 0
vrst rst 0 pwl(0 0 20n 0 20.05n 1.2)
vref ref 0 pulse(0 1.2 8n 50p 50p 3.95n 8n)
vdiv div 0 pulse(0 1.2 7.5n 50p 50p 2.6n 8n)
aadc [sign rst ref div] [d_sign d_rst d_ref d_div] adc1
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
acore [d_sign d_rst d_ref d_div] [r3 r2 r1 r0 p3 p2 p1 p0 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 i3 i2 i1 i0
+ hold bias lock lol fail sa4 sa3 sa2 sa1 sa0 sax sb4 sb3 sb2 sb1 sb0] core1
.model core1 d_cosim(simulation="ivlng" sim_args=["core.vvp"] delay=10p)
adac [b3 b2 b1 b0 i3 i2 i1 i0 hold bias lock lol fail p3 p2 p1 p0 sa4 sa3 sa2 sa1 sa0 sax sb4 sb3 sb2 sb1 sb0
+ r3 r2 r1 r0]
+ [ab3 ab2 ab1 ab0 ai3 ai2 ai1 ai0 ahold abias alock alol afail ap3 ap2 ap1 ap0
+ asa4 asa3 asa2 asa1 asa0 asax asb4 asb3 asb2 asb1 asb0 ar3 ar2 ar1 ar0] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.control
tran 10p 300n
meas tran lockt when v(alock)=0.6 rise=1
""" + "".join(f"meas tran v_{n} find v({n}) at=290n\n" for n in (
    "ab3", "ab2", "ab1", "ab0", "ai3", "ai2", "ai1", "ai0", "ahold", "abias", "alol", "afail",
    "ap3", "ap2", "ap1", "ap0", *(f"a{n}" for n in TRIM_NETS), "ar3", "ar2", "ar1", "ar0")) + ".endc\n.end\n"


def test_core_cosim_in_ngspice(tmp_path):
    """rafin_core_cosim through ngspice's d_cosim (Icarus): the nodes listed
    MSB first carry the DTC's range 6 (0110, held: RAFIN_RANGE 6), band 5 (0101),
    pump code 9 (1001), p = 12 or 13 (110x), hold 0,
    bias_en 1, no lol or band_fail, the flop's 11 trim nets at a code of
    30..32 (0..2 units on ya, none on yb: rafin.sign.trim_units; it starts at
    32; sign held at 0 moves it down one code each T = 32 LMS ticks in the
    wrapper's tracking gear, about once in this run), and lock rises 12 to 14 reference cycles
    after the release of rst_n (the preset start, lock_count 8)."""
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", "rafin_core_cosim", "-o", str(tmp_path / "core.vvp"),
                            "-DRAFIN_BAND=5", "-DRAFIN_ICP=9", "-DRAFIN_RANGE=6"] + [str(s) for s in CORE],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    (tmp_path / "t.sp").write_text(NGSPICE_DECK)
    ran = subprocess.run([tool("ngspice"), "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    assert ran.returncode == 0, log
    import re
    meas = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    bits = {k[2:]: round(v / 1.2) for k, v in meas.items() if k.startswith("v_")}
    assert len(bits) == 31, log
    assert [bits[f"ar{i}"] for i in (3, 2, 1, 0)] == [0, 1, 1, 0], bits
    assert [bits[f"ab{i}"] for i in (3, 2, 1, 0)] == [0, 1, 0, 1], bits
    assert [bits[f"ai{i}"] for i in (3, 2, 1, 0)] == [1, 0, 0, 1], bits
    # N = 28.7: p is 12 or 13 (1100 or 1101) from tick to tick
    assert [bits[f"ap{i}"] for i in (3, 2, 1)] == [1, 1, 0], bits
    assert (bits["ahold"], bits["abias"], bits["alol"], bits["afail"]) == (0, 1, 0, 0), bits
    on_a, on_b = sign.trim_units({n: bits[f"a{n}"] for n in TRIM_NETS})
    assert on_b == 0 and 0 <= on_a <= 2, bits
    cycles = (meas["lockt"] - 20e-9) / 8e-9
    assert 12 <= cycles <= 14, cycles


# rafin_core_cosim's signatures on tb_core_sig (30000 divider ticks) as the
# logic of commit 6409f14 gave them, before the calibration channel
# (rafin_cal): the wrapper's defaults (preset mode, N = 28.7); N = 28.7 with
# the loop bench's LMS (field 14 for 40 updates, then step 2); N = 28.7 from
# the band search with the core's reset gears; N = 29.25 with the reset
# gears (Icarus 13.0, 2026-12-22 01:50 UTC). The new logic gave the same
# four; at N = 28.9958 (NEAR) it differs (8b2b535c against the old b2d6da7b).
# With the calibration channel below the integer (nint - 1 for f < 2^19) the
# four and 28.9958's 8b2b535c are the same (f >= 2^19: that side's
# calibration is as it was; Icarus 13.0, 2026-12-22 02:23 UTC).
SIG_DEFINES = {
    "n28p7_defaults": ([], "110b74ca"),
    "n28p7_loop_lms": (["RAFIN_LMS_SHIFT=14", "RAFIN_LMS_SHIFT_FINE=2", "RAFIN_LMS_GEAR=40"], "63f3fe72"),
    "n28p7_search": (["RAFIN_PRESET_MODE=0", "RAFIN_LMS_SHIFT=15", "RAFIN_LMS_SHIFT_FINE=4", "RAFIN_LMS_GEAR=8192",
                      "RAFIN_IIR_SHIFT=3"], "02188e11"),
    "n29p25_reset_gears": (["RAFIN_NINT=29", "RAFIN_FRAC=262144", "RAFIN_LMS_SHIFT=15", "RAFIN_LMS_SHIFT_FINE=4",
                            "RAFIN_LMS_GEAR=8192", "RAFIN_IIR_SHIFT=3"], "521d8281"),
    "n28p9958_near": (["RAFIN_FRAC=1044172"], "b2d6da7b"),
    # the band search's case with the range's pick free (RAFIN_RANGE_HOLD=0):
    # the pick at the acquisition gear's end moves the gain and the range
    "n28p7_search_range": (["RAFIN_PRESET_MODE=0", "RAFIN_LMS_SHIFT=15", "RAFIN_LMS_SHIFT_FINE=4",
                            "RAFIN_LMS_GEAR=8192", "RAFIN_IIR_SHIFT=3", "RAFIN_RANGE_HOLD=0"], "02188e11"),
}


def core_signature(tmp_path, defines):
    """tb_core_sig's SIG line: (nint, frac, ticks, signature, gain's least, largest, trim's least, largest)."""
    vvp_file = tmp_path / "tb_core_sig.vvp"
    argv = [tool("iverilog"), "-g2012", "-Wall", "-s", "tb_core_sig", "-o", str(vvp_file)]
    argv += [f"-D{d}" for d in defines] + [str(s) for s in CORE + [RTL / "tb" / "tb_core_sig.sv"]]
    built = subprocess.run(argv, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(vvp_file)], capture_output=True, text=True, cwd=tmp_path)
    lines = [line.split() for line in ran.stdout.splitlines() if line.startswith("SIG ")]
    assert ran.returncode == 0 and len(lines) == 1, ran.stdout + ran.stderr
    f = lines[0][1:]
    return int(f[0]), int(f[1]), int(f[2]), f[3], *map(int, f[4:])


@pytest.mark.parametrize("case", sorted(SIG_DEFINES))
def test_core_not_near_unchanged(tmp_path, case):
    """A channel that is not near integer runs as before the calibration
    channel, bit for bit: rafin_core_cosim's outputs {dout, dtrim} on every
    clock edge of 30000 divider ticks give commit 6409f14's signature (with
    the LMS and the trim moving: the gain's range more than a code, the trim
    off 32). The near-integer channel N = 28.9958 must not give the old
    signature: there the word and the gain change; nor the band search's
    case with the DTC's range free (the wrapper holds the range by default,
    RAFIN_RANGE_HOLD 1): there the range's pick changes the gain and dout's
    range bits. (tb_core_sig folds dout's 29 bits and dtrim's 11, 40 bits
    in five bytes, where the logic before the range folded 36 bits in the
    same five: with the range at 0 the bytes are the same.)"""
    defines, old = SIG_DEFINES[case]
    nint, frac, ticks, got, gmin, gmax, tmin, tmax = core_signature(tmp_path, defines)
    assert ticks == 30000 and gmax - gmin > 65536 and (tmin < 32 or tmax > 32), (gmin, gmax, tmin, tmax)
    if case.endswith("_near"):
        assert (nint, frac) == (28, 1044172) and got != old, got
    elif case.endswith("_range"):
        assert (nint, frac) == (28, 734003) and got != old, got
    else:
        assert got == old, f"{case}: signature {got}, before the calibration channel {old}"
