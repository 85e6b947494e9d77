"""Runs Rafin's logic (rtl/rafin_core, Icarus Verilog under cocotb) against
the plant of rafin/plant.py: the functions that the model bench calls, and
the build and run steps that the logic bench (benches/logic_tb_cocotb.py)
shares with them. Every figure they return is a model figure (the logic's
RTL against the phase-domain plant), not a transistor one.

  run_lock(params, workdir)          reset to the lock flag through the whole
                                     sequence (bias, band search, loop close,
                                     DTC on, LMS on): lock_time_us and more
  run_lms(params, n, start_error, t_us, workdir)
                                     the LMS from a preset gain error in preset
                                     mode: the smoothed gain's trace and its
                                     error t_us after the LMS starts
  read_icp_table(workdir)            the pump table's reset values, read
                                     through the register port

Each call builds the logic into workdir/sim_build (the runner rebuilds only
what changed), writes the plant's parameters to workdir/plant.json and runs one job
of benches/logic_tests.py. A failed build, a simulator that does not start,
a job that fails or writes no result raise RuntimeError: never a figure that
only looks valid. run_lms at 150 us runs 300 us, 37500 reference cycles:
about 22 s of Icarus and Python (the model bench's two runs took 43.8 s at
tt, 2026-12-21 07:10-07:19 UTC, on 8 cores at load 8-10).
"""

from __future__ import annotations

import json
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from rafin.plant import PlantParams

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / f"{m}.sv" for m in ("rafin_accum", "rafin_lms", "rafin_regs", "rafin_seq",
                                              "rafin_lockdet", "rafin_core")]
TOP = "rafin_core"
TEST_MODULE = "logic_tests"

__all__ = ["build", "run_cocotb", "run_lock", "run_lms", "read_icp_table", "SOURCES"]


def build(workdir):
    """Compiles rafin_core with Icarus into workdir/sim_build; returns the
    runner (its test step needs the runner that built)."""
    from cocotb_tools.runner import get_runner

    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise RuntimeError(f"{source} is missing")
    workdir = Path(workdir).resolve()
    build_dir = workdir / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(s) for s in SOURCES], hdl_toplevel=TOP, build_dir=str(build_dir),
                     build_args=["-g2012"], timescale=("1ps", "1ps"), log_file=str(workdir / "build.log"))
    except (Exception, SystemExit) as error:  # the runner raises its own error types, or exits
        raise RuntimeError(f"the logic did not build: {error} (see {workdir / 'build.log'})") from None
    return runner


def run_cocotb(workdir, tests, env=None, results="results.xml"):
    """Runs the named tests of benches/logic_tests.py in one simulation; returns
    ({test: passed}, the figures that the tests recorded)."""
    workdir = Path(workdir).resolve()
    build_dir = workdir / "sim_build"
    runner = build(workdir)
    result_json = workdir / "figures.json"
    if result_json.exists():
        result_json.unlink()
    xml_path = workdir / results
    if xml_path.exists():
        xml_path.unlink()
    # the runner passes this process's sys.path on as the simulator's PYTHONPATH
    for folder in (str(ROOT), str(ROOT / "benches")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    extra = {"RAFIN_RESULT": str(result_json)}
    extra.update(env or {})
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=str(build_dir), test_dir=str(workdir),
                    testcase=list(tests), extra_env=extra, results_xml=str(xml_path),
                    log_file=str(workdir / "sim.log"))
    except SystemExit:
        # the runner exits when a test failed, under pytest or when the
        # simulator's exit code is not 0: the results file still says which
        pass
    except Exception as error:
        raise RuntimeError(f"the simulation did not run: {error} (see {workdir / 'sim.log'})") from None
    if not xml_path.exists():
        raise RuntimeError(f"no results from the simulation (see {workdir / 'sim.log'})")
    passed = {}
    for case in ET.parse(xml_path).getroot().iter("testcase"):
        bad = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        passed[case.get("name")] = not bad and not skipped
    figures = json.loads(result_json.read_text()) if result_json.exists() else {}
    return passed, figures


def _job(workdir, job, params=None, env=None):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    extra = {"RAFIN_JOB": job}
    if params is not None:
        params.validate()
        params.to_json(workdir / "plant.json")
        extra["RAFIN_PLANT"] = str(workdir / "plant.json")
    extra.update(env or {})
    passed, figures = run_cocotb(workdir, [f"job_{job}"], env=extra, results=f"job_{job}.xml")
    key = f"job_{job}"
    if not passed.get(key) or key not in figures:
        raise RuntimeError(f"the logic's job {job} failed or wrote nothing (see {workdir / 'sim.log'})")
    return figures[key]


def run_lock(params: PlantParams, workdir) -> dict:
    """Reset to the lock flag through the whole sequence with the reset values
    (N = 28.7): lock_time_us (None: no lock within 40 us), band, band_fail,
    vctrl_v, freq_error_ppm at the end, hold_release_us."""
    return _job(workdir, "lock", params)


def run_lms(params: PlantParams, n=29.25, start_error=0.3, t_us=150.0, workdir=None) -> dict:
    """The LMS from a DTC gain (1 + start_error) x optimum, preset mode at N,
    run for 2 t_us: trace [(t_s, gain_codes)] of the smoothed gain (the
    DTC's) every 1 us, gain_start, gain_at (t_us after the LMS started),
    gain_final (the mean of the run's last quarter), gain_opt (Tvco / LSB),
    error_pct = error_pct_vs_final (gain_at against gain_final, %),
    error_pct_vs_opt (gain_final against the optimum, %), lms_start_us.
    The DTC's range is held at the plant's reference range
    (params.dtc_range_ref, where its dtc_delay_s holds): no range pick."""
    if workdir is None:
        raise ValueError("run_lms needs a workdir")
    fig = _job(workdir, "lms", params, env={"RAFIN_N": repr(float(n)), "RAFIN_START_ERROR": repr(float(start_error)),
                                              "RAFIN_T_US": repr(float(t_us))})
    fig["error_pct"] = fig["error_pct_vs_final"]
    return fig


def read_icp_table(workdir) -> list[int]:
    """The per-band pump codes after reset, read through the register port."""
    table = _job(workdir, "icp")["table"]
    if len(table) != 16:
        raise RuntimeError(f"the pump table read {len(table)} entries")
    return table
