"""What every bench script of Rafin shares: its environment, its failure, and
one ngspice run checked and read back.

A bench script runs under signoff, which sets SIGNOFF_HEADER (the corner's
models), SIGNOFF_NETLIST (the cells), SIGNOFF_DIR (the run's own folder) and
SIGNOFF_CORNER, _VDD, _TEMP, _SEED. A bench must exit non-zero when a
simulation fails or a figure cannot be measured, so every function here ends
the script through `fail` rather than return something that looks valid.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from rafin.netlist import FoldError, fold_mos

__all__ = ["fail", "env", "run_ngspice", "read_wrdata", "read_op_print", "cells_for_run", "NGSPICE_FAILED"]

# What ngspice writes when a run is void: an error or fatal line, an aborted
# or singular analysis, a step that fell below its minimum, no analysis run.
NGSPICE_FAILED = re.compile(
    r"^\s*(error|fatal)\b|\baborted\b|timestep too small|singular matrix"
    r"|no simulations run|could not be simulated",
    re.I | re.M,
)


def fail(message: str) -> None:
    """Ends the bench with its name and `message` on stderr, exit status 1."""
    name = Path(sys.argv[0]).stem or "bench"
    sys.exit(f"{name}: {message}")


def env(name: str) -> str:
    """A variable that signoff sets; its absence ends the bench."""
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set (run the bench through signoff)")
    return value


def run_ngspice(deck: Path, text: str | None = None) -> float:
    """Runs `deck` (written first when `text` is given) in batch mode in its
    own folder, its log beside it as DECK.log; returns the run's wall-clock
    seconds. A non-zero exit or a failure line in the log ends the bench."""
    deck = Path(deck)
    if text is not None:
        deck.write_text(text)
    if not deck.is_file():
        fail(f"no deck {deck}")
    log = deck.with_suffix(".log")
    start = time.monotonic()
    with open(log, "w") as fh:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=fh, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    found = NGSPICE_FAILED.search(log.read_text(errors="replace"))
    if result.returncode != 0 or found:
        why = found.group(0).strip() if found else f"exit {result.returncode}"
        fail(f"ngspice failed on {deck.name}: {why} (see {log})")
    return seconds


def read_wrdata(path: Path, vectors: int, min_points: int = 100):
    """Reads what `wrdata FILE v1 ... vK` wrote (a time column before each
    vector): returns the time axis and a list of the K vectors. A missing
    file, another column count, too few points or a time axis that does not
    rise end the bench."""
    path = Path(path)
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if raw.shape[1] != 2 * vectors or raw.shape[0] < min_points:
        fail(f"{path} holds {raw.shape[0]} rows of {raw.shape[1]} columns, "
             f"not {vectors} vectors of at least {min_points} points")
    t = raw[:, 0]
    if not np.all(np.isfinite(raw)) or np.any(np.diff(t) < 0):
        fail(f"{path}: the time axis does not rise or a value is not finite")
    return t, [raw[:, 2 * k + 1] for k in range(vectors)]


def read_op_print(path: Path, min_nodes: int, skip_prefixes: tuple = ()) -> dict:
    """The node voltages (node: volts) that `print all > FILE` wrote after an
    op: lines `name = value`; branch currents (names with '#'), vectors
    (names with '(') and names starting with one of skip_prefixes are left
    out. A missing file, an unreadable value or fewer than min_nodes nodes
    end the bench."""
    path = Path(path)
    if not path.is_file():
        fail(f"no operating point in {path}")
    state = {}
    for line in path.read_text().splitlines():
        name, eq, value = line.partition(" = ")
        name = name.strip()
        if not eq or not name or "#" in name or "(" in name or name.startswith(tuple(skip_prefixes)):
            continue
        try:
            state[name] = float(value)
        except ValueError:
            fail(f"{path}: cannot read {line!r}")
    if len(state) < min_nodes:
        fail(f"{path}: {len(state)} node voltages, fewer than {min_nodes}")
    return state


# The DTC's switches (a terminal on a bit's plate net p0..p7) stay as this
# many instances a parallel set when mismatch is drawn (see rafin.netlist).
DTC_SPLIT = r"^p[0-7]$"
DTC_PARTS = 8


def cells_for_run(netlist: str, folder: Path, mismatch: bool) -> Path:
    """The cells of $SIGNOFF_NETLIST as this run simulates them: rafin_dtc's
    parallel MOS fingers folded into m= instances (rafin.netlist.fold_mos:
    exact without mismatch; with mismatch each set of switch fingers stays
    DTC_PARTS instances), every other line as signoff wrote it. Writes
    FOLDER/cells_folded.spice and returns its path; prints what the run
    simulates: dtc_extracted (1 when the DTC is Magic's extraction of the
    drawn block, 0 for its schematic) and the instance counts."""
    text = Path(netlist).read_text()
    lines = text.splitlines()
    at = next((i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", "rafin_dtc"]), None)
    if at is None:
        fail(f"{netlist} holds no .subckt rafin_dtc")
    extracted = at > 0 and lines[at - 1].strip() == "* rafin_dtc, extracted by Magic"
    try:
        folded, report = fold_mos(text, "rafin_dtc", split=DTC_SPLIT if mismatch else None, parts=DTC_PARTS)
    except FoldError as error:
        fail(f"cannot fold rafin_dtc in {netlist}: {error}")
    out = Path(folder) / "cells_folded.spice"
    out.write_text(folded)
    print(f"dtc_extracted = {int(extracted)}   # 1: the drawn DTC's extraction (Magic), 0: its schematic")
    print(f"dtc_instances = {report['instances_after']}   # MOS instances simulated, from "
          f"{report['instances_before']} ({report['fingers']} fingers)")
    return out
