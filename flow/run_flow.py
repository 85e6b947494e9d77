#!/usr/bin/env python3
"""flow bench: rafin_core through the kit's stock OpenROAD flow, checked.

What it runs, in a fresh work folder ($SIGNOFF_DIR/orfs under signoff,
else build/flow, emptied first), two threads at most throughout:
  1. OpenROAD-flow-scripts' ihp-sg13g2 platform on flow/config.mk, to its
     final stage: Yosys (slang), floorplan, placement, clock tree, global
     and detailed routing, fill, OpenRCX extraction (6_final.odb,
     6_final.gds, 6_final.spef).
  2. flow/final_timing.tcl in one OpenROAD session a corner, the slow and
     the fast Liberty of the platform, on the routed database with the
     extracted parasitics and the committed SDC (clocks propagated, 5 %
     derate).
  3. The kit's KLayout DRC deck (run_drc.py) on 6_final.gds in two parts
     at once (--mp=2) of one thread each (--density_thr, which also sets
     the deck's thread count, defaults to every core), without its density
     rules (a chip's fill sets its density, not a block's).
  4. The kit's KLayout LVS (run_lvs.py --run_mode=deep) of 6_final.gds
     against the routed netlist (OpenROAD's write_cdl of 6_final.odb, with
     the kit's standard-cell CDL).

Figures printed (name = number):
  route_violations   the detailed router's violations after its last
                     iteration
  setup_slack_ns     worst setup slack over the slow and fast corners
                     (also setup_slack_slow_ns, setup_slack_fast_ns and
                     each corner's total negative slack, setup_tns_*_ns)
  hold_slack_ns      worst hold slack over both corners (also per corner)
  drc_violations     markers of the kit's DRC deck
  lvs_errors         0 when the kit's LVS matches, else its mismatches
  area_um2           the logic's cell area (report_design_area), with
                     utilisation_pct of the core
  flow_s             the whole bench's wall time
and, as plain lines above them, each corner's worst setup and hold paths
(startpoint, endpoint, slack).

Exits non-zero, with a message, when a step fails or a report does not
parse; DRC markers and LVS mismatches are figures, not failures.

`python3 flow/run_flow.py --checks WORK` runs steps 2 to 4 again on the
flow's results in an earlier run's work folder WORK (the bench itself
always runs the whole flow afresh).
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import flow_reports as fr  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
KIT_KLAYOUT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
KIT_CDL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
LIBS = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOP = "rafin_core"
THREADS = "2"


def fail(msg: str) -> None:
    print(f"flow: FAILED: {msg}", flush=True)
    sys.exit(1)


def run(cmd: list[str], log: Path, what: str, ok=(0,), env=None) -> int:
    """Run cmd with its output in log; fail unless its exit is in ok."""
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
    print(f"flow: {what}: exit {rc}, {time.time() - t0:.0f} s (log {log})", flush=True)
    if rc not in ok:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join("  | " + ln for ln in tail))
        fail(f"{what} exited {rc}")
    return rc


def python_with_klayout() -> str:
    exe = os.environ.get("PYTHON_EXE") or sys.executable
    if subprocess.call([exe, "-c", "import klayout.db"], stdout=subprocess.DEVNULL,
                       stderr=subprocess.DEVNULL) != 0:
        fail(f"{exe} has no klayout module (set PYTHON_EXE)")
    return exe


def main() -> None:
    t_start = time.time()
    reuse = None
    if len(sys.argv) == 3 and sys.argv[1] == "--checks":
        reuse = Path(sys.argv[2]).resolve()
    elif len(sys.argv) != 1:
        fail("usage: run_flow.py [--checks WORK]")
    sdir = os.environ.get("SIGNOFF_DIR")
    work = reuse or ((Path(sdir) / "orfs") if sdir else ROOT / "build" / "flow")
    if reuse is None:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
    elif not work.is_dir():
        fail(f"no work folder {work}")
    results = work / "results" / "ihp-sg13g2" / TOP / "base"
    logs = work / "logs" / "ihp-sg13g2" / TOP / "base"
    sdc = ROOT / "flow" / "rafin_core.sdc"

    # 1. the stock flow
    if reuse is None:
        run(["make", "-f", str(FLOW_HOME / "Makefile"),
             f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "finish"],
            work / "orfs.log", "OpenROAD flow (make finish)")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # 2. timing at each corner, one session a corner
    corners = []
    for corner, lib in LIBS.items():
        env = dict(os.environ, RAFIN_CORNER=corner, RAFIN_LIB=str(lib),
                   RAFIN_RESULTS=str(results), RAFIN_SDC=str(sdc))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-threads", THREADS, "-exit",
             str(ROOT / "flow" / "final_timing.tcl")], log, f"timing at {corner}", env=env)
        text = log.read_text(errors="replace")
        try:
            t = fr.corner_timing(text, async_inputs=("rst_n",))
            sec = fr.timing_sections(text)
            t["setup_paths"] = fr.path_summary(sec["setup_paths"])
            t["hold_paths"] = fr.path_summary(sec["hold_paths"])
            t["area"] = fr.design_area(sec["area"])
        except ValueError as exc:
            fail(f"timing report at {corner}: {exc}")
        if t["corner"] != corner:
            fail(f"timing report at {corner} names corner {t['corner']}")
        if t["unannotated"] != 0:
            fail(f"{t['unannotated']} drivers without parasitics at {corner}")
        corners.append(t)

    # 3. routing violations
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        fail(f"no detailed-route log {route_log}")
    try:
        route_v = fr.route_violations(route_log.read_text(errors="replace"))
    except ValueError as exc:
        fail(str(exc))

    # 4. the kit's DRC
    py = python_with_klayout()
    drc_dir = work / "drc"
    run([py, str(KIT_KLAYOUT / "tech" / "drc" / "run_drc.py"), f"--path={results / '6_final.gds'}",
         f"--topcell={TOP}", f"--run_dir={drc_dir}", "--mp=2", "--density_thr=1", "--no_density"],
        work / "drc.log", "kit DRC (run_drc.py)", ok=(0, 1))
    dbs = sorted(drc_dir.glob("*.lyrdb"))
    if len(dbs) != 1:
        fail(f"kit DRC: {len(dbs)} result databases in {drc_dir}, expected one")
    try:
        markers = fr.drc_markers(dbs[0].read_text(errors="replace"))
    except ValueError as exc:
        fail(str(exc))

    # 5. the kit's LVS against the routed netlist
    cdl = work / f"{TOP}_routed.cdl"
    cdl_tcl = work / "write_cdl.tcl"
    cdl_tcl.write_text(f"read_db {results / '6_final.odb'}\n"
                       f"write_cdl -masters {KIT_CDL} {cdl}\n")
    run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(cdl_tcl)],
        work / "write_cdl.log", "routed netlist (write_cdl)")
    lvs_cdl = work / f"{TOP}_lvs.cdl"
    lvs_cdl.write_text(cdl.read_text() + "\n" + KIT_CDL.read_text())
    lvs_dir = work / "lvs"
    run([py, str(KIT_KLAYOUT / "tech" / "lvs" / "run_lvs.py"), f"--layout={results / '6_final.gds'}",
         f"--netlist={lvs_cdl}", f"--topcell={TOP}", f"--run_dir={lvs_dir}", "--run_mode=deep"],
        work / "lvs.log", "kit LVS (run_lvs.py)", ok=(0, 1))
    try:
        lvs = fr.lvs_result((work / "lvs.log").read_text(errors="replace"))
    except ValueError as exc:
        fail(f"kit LVS: {exc}")

    # the figures
    for t in corners:
        for kind in ("setup", "hold"):
            for start, end, slack in t[f"{kind}_paths"][:5]:
                print(f"flow: {t['corner']} {kind} path {start} -> {end}: slack {slack:.3f} ns")
    for rule, n in sorted(markers.items()):
        print(f"flow: DRC {rule}: {n}")
    setup, setup_c = fr.worst_slack(corners, "setup_ns")
    hold, hold_c = fr.worst_slack(corners, "hold_ns")
    area, util = corners[0]["area"]
    print(f"flow: worst setup at {setup_c}, worst hold at {hold_c}")
    print(f"route_violations = {route_v}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for t in corners:
        c = t["corner"]
        print(f"setup_slack_{c}_ns = {t['setup_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {t['hold_ns']:.4f}")
        print(f"setup_tns_{c}_ns = {t['setup_tns_ns']:.4f}")
    print(f"drc_violations = {sum(markers.values())}")
    print(f"lvs_errors = {lvs}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {util:.1f}")
    print(f"flow_s = {time.time() - t_start:.0f}")


if __name__ == "__main__":
    main()
