"""Readers of the logic's OpenROAD flow reports (flow/run_flow.py).

Each reader takes the text of one report as the tool wrote it and returns
the figure the flow bench prints; each raises `ValueError` when the report
is missing what it must hold (an empty file, a section cut short, a number
that does not parse, a tool that stopped), so that the bench fails rather
than print a figure that was never measured.

Reports read:
- flow/final_timing.tcl's output, one corner a session: OpenROAD's
  report_worst_slack (setup: max, hold: min), report_tns, report_checks
  -format summary and report_design_area, each after a "== rafin NAME"
  marker line (`timing_sections`, `corner_timing`, `worst_slack`,
  `path_summary`, `design_area`).
- The detailed router's log (5_2_route.log): its last "Number of
  violations = N" (`route_violations`).
- KLayout's DRC result database (.lyrdb, XML): its markers
  (`drc_markers`).
- The kit's KLayout LVS log (run_lvs.py): match or mismatch, and the
  comparer's count of mismatched items (`lvs_result`).
"""

from __future__ import annotations

import re
import xml.etree.ElementTree as ET

__all__ = [
    "timing_sections",
    "corner_timing",
    "worst_slack",
    "path_summary",
    "design_area",
    "route_violations",
    "drc_markers",
    "lvs_result",
]

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MARK = re.compile(r"^== rafin (\S+)(?: (\S+))?\s*$", re.M)


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{what}: '{text}' is not a finite number")
    return value


def timing_sections(text: str) -> dict[str, str]:
    """Split final_timing.tcl's output at its "== rafin NAME" markers.

    Returns {NAME: the text up to the next marker}; the "corner" marker's
    value is kept under "corner". Raises when the "end" marker (the last
    line the script prints) is missing: the session stopped early.
    """
    marks = list(_MARK.finditer(text))
    if not marks or marks[-1].group(1) != "end":
        raise ValueError("timing report: no '== rafin end' line (the session did not finish)")
    out: dict[str, str] = {}
    for k, m in enumerate(marks):
        name = m.group(1)
        if name == "corner":
            out["corner"] = m.group(2) or ""
        stop = marks[k + 1].start() if k + 1 < len(marks) else len(text)
        out.setdefault(name, text[m.end():stop])
    return out


def _worst(section: str, minmax: str, what: str) -> float:
    hits = re.findall(rf"^worst slack {minmax}\s+(\S+)\s*$", section, re.M)
    if len(hits) != 1:
        raise ValueError(f"{what}: {len(hits)} 'worst slack {minmax}' lines, expected one")
    return _number(hits[0], what)


def _tns(section: str, minmax: str, what: str) -> float:
    hits = re.findall(rf"^tns {minmax}\s+(\S+)\s*$", section, re.M)
    if len(hits) != 1:
        raise ValueError(f"{what}: {len(hits)} 'tns {minmax}' lines, expected one")
    return _number(hits[0], what)


# The clock tree builder's dummy loads (clkload0, clkload1, ...): cells that
# load a tree's net to balance it, with an output that drives no net, so
# no parasitics can be annotated on it.
_DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


def _unannotated(section: str, corner: str) -> int:
    """Drivers without parasitics in report_parasitic_annotation
    -report_unannotated, less the tree's dummy loads. Raises when the count
    line is missing or the listed pins do not add up to it."""
    m = re.search(r"^Found\s+(\d+)\s+unannotated drivers\.\s*\n((?:[ \t]+\S+[ \t]*\n)*)",
                  section, re.M)
    if not m:
        raise ValueError(f"timing report ({corner}): no parasitic annotation count")
    pins = m.group(2).split()
    if len(pins) != int(m.group(1)):
        raise ValueError(f"timing report ({corner}): {m.group(1)} unannotated drivers, "
                         f"{len(pins)} listed")
    return sum(1 for p in pins if not _DUMMY_LOAD.match(p))


def corner_timing(text: str, async_inputs: tuple[str, ...] = ()) -> dict:
    """One corner's figures from final_timing.tcl's output.

    Returns {"corner", "setup_ns", "hold_ns", "setup_tns_ns", "hold_tns_ns",
    "unannotated"}: worst setup and hold slack (ns) and their total
    negative slack, and the count of drivers that the parasitics left
    without annotation (the clock tree's dummy loads, which drive no net,
    not counted). Raises when a section or a number is missing, when the
    report names no corner, or when check_setup reported anything (unclocked
    or unconstrained points, loops, ...: a slack would leave paths out) but
    inputs without an input delay that `async_inputs` names (an asynchronous
    input bounded by a max delay instead).
    """
    sec = timing_sections(text)
    corner = sec.get("corner", "")
    if not corner:
        raise ValueError("timing report: no corner named")
    for name in ("parasitics", "check_setup", "setup", "hold"):
        if name not in sec:
            raise ValueError(f"timing report ({corner}): no '{name}' section")
    unannotated = _unannotated(sec["parasitics"], corner)
    check = sec["check_setup"]
    missing = re.search(r"Warning: There (?:is|are) \d+ input ports? missing set_input_delay\.\s*\n((?:[ \t]+\S+\s*\n)+)", check)
    if missing:
        ports = missing.group(1).split()
        extra = sorted(set(ports) - set(async_inputs))
        if extra:
            raise ValueError(f"timing report ({corner}): inputs without an input delay: {extra}")
        check = check.replace(missing.group(0), "")
    bad = [ln.strip() for ln in check.splitlines() if ln.strip()]
    if bad:
        raise ValueError(f"timing report ({corner}): check_setup: {bad[0]}")
    return {
        "corner": corner,
        "setup_ns": _worst(sec["setup"], "max", f"setup slack ({corner})"),
        "hold_ns": _worst(sec["hold"], "min", f"hold slack ({corner})"),
        "setup_tns_ns": _tns(sec["setup"], "max", f"setup tns ({corner})"),
        "hold_tns_ns": _tns(sec["hold"], "min", f"hold tns ({corner})"),
        "unannotated": unannotated,
    }


def worst_slack(corners: list[dict], key: str) -> tuple[float, str]:
    """The least slack under `key` ("setup_ns" or "hold_ns") over the
    corners, and the corner that has it. Raises on an empty list, a
    missing key, or the same corner twice."""
    if not corners:
        raise ValueError("no corner's timing")
    names = [c.get("corner") for c in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"a corner twice: {names}")
    for c in corners:
        if key not in c:
            raise ValueError(f"corner {c.get('corner')}: no {key}")
    best = min(corners, key=lambda c: c[key])
    return best[key], best["corner"]


_ROW = re.compile(r"^(\S+)(?:\s+\(([^)]*)\))?\s+(\S+)(?:\s+\(([^)]*)\))?\s+(\S+)$")


def path_summary(section: str) -> list[tuple[str, str, float]]:
    """Rows of report_checks -format summary: (startpoint, endpoint,
    slack), each point as OpenROAD names it (a pin, or a port), without the
    cell or direction in brackets after it.

    Raises when the header or every row is missing, or a row or its slack
    does not parse."""
    lines = section.splitlines()
    head = next((k for k, ln in enumerate(lines)
                 if re.match(r"\s*Startpoint\s+Endpoint\s+Slack\s*$", ln)), None)
    if head is None:
        raise ValueError("path summary: no 'Startpoint Endpoint Slack' header")
    rows = []
    for ln in lines[head + 1:]:
        s = ln.strip()
        if not s or set(s) <= set("-"):
            continue
        m = _ROW.match(s)
        if not m:
            raise ValueError(f"path summary: row '{s}' is not startpoint, endpoint, slack")
        rows.append((m.group(1), m.group(3), _number(m.group(5), "path summary slack")))
    if not rows:
        raise ValueError("path summary: no path")
    return rows


def design_area(section: str) -> tuple[float, float]:
    """report_design_area's "Design area A um^2 U% utilization.": (A in
    um^2, U in percent). Raises unless exactly one such line is there."""
    hits = re.findall(rf"^Design area\s+({_NUM})\s+um\^2\s+({_NUM})%\s+utilization\.?\s*$",
                      section, re.M)
    if len(hits) != 1:
        raise ValueError(f"design area: {len(hits)} 'Design area' lines, expected one")
    area = _number(hits[0][0], "design area")
    util = _number(hits[0][1], "utilisation")
    if area <= 0:
        raise ValueError(f"design area {area} um^2")
    return area, util


def route_violations(log: str) -> int:
    """The detailed router's last "Number of violations = N" (the count
    after its final iteration). Raises when the log holds none, or when the
    router reported an error after it."""
    hits = list(re.finditer(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log, re.M))
    if not hits:
        raise ValueError("route log: no 'Number of violations' line")
    last = hits[-1]
    if re.search(r"^\[ERROR", log[last.end():], re.M):
        raise ValueError("route log: an error after the last violation count")
    text = last.group(1)
    if not re.fullmatch(r"\d+", text):
        raise ValueError(f"route log: violation count '{text}' is not a count")
    return int(text)


def drc_markers(lyrdb: str) -> dict[str, int]:
    """Markers of a KLayout result database, by category (rule): {rule:
    count}. An empty dict is a clean layout. Raises when the text is not a
    report database or has no items list (a run that wrote nothing)."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as exc:
        raise ValueError(f"DRC database does not parse: {exc}") from None
    if root.tag != "report-database":
        raise ValueError(f"DRC database: root <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise ValueError("DRC database: no <items>")
    counts: dict[str, int] = {}
    for item in items.findall("item"):
        cat = item.findtext("category")
        if cat is None:
            raise ValueError("DRC database: an item with no category")
        rule = cat.strip().strip("'")
        mult = item.findtext("multiplicity")
        n = int(mult) if mult and mult.strip().isdigit() else 1
        counts[rule] = counts.get(rule, 0) + n
    return counts


def lvs_result(log: str) -> int:
    """Mismatches from the kit's KLayout LVS log (run_lvs.py): 0 when the
    netlists match, else the comparer's mismatch count (at least 1).
    Raises when the log holds neither a match nor a mismatch verdict, or
    both."""
    match = re.search(r"Congratulations! Netlists match", log)
    miss = re.search(r"Netlists don't match", log)
    if bool(match) == bool(miss):
        raise ValueError("LVS log: no single verdict (match or mismatch)")
    if match:
        return 0
    counts = [int(n) for n in re.findall(r"(\d+)\s+mismatch", log, re.I)]
    return max([1] + counts)
