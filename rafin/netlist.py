"""Folding an extracted subcircuit's parallel MOS fingers into m= instances.

Magic extracts a drawn device one MOS a finger: the drawn DTC's 846 fingers
are 846 instances in its extracted netlist, where its schematic has 48
instances with m =. ngspice costs about the same per instance whatever its
m (11-13 us a Newton iteration, the tools' notes), so the extraction alone
would make the transistor loop some three times slower. Fingers that share
all four nets and every size (w, l and the junction areas and perimeters,
with drain and source taken in either order: the kit's MOS models are
symmetric) are one device of m = their count, exactly, as long as no
mismatch is drawn: the sum of identical parallel branches. Every other line
of the extraction (its wiring capacitors among them) is kept as it is.

With mismatch the kit draws the width and length deviations once per
instance, whatever its m (the threshold and mobility shifts scale with
1 / sqrt(m w l)), so a fold into one instance would move all fingers of a
set as one. `fold_mos(..., split=PATTERN, parts=P)` keeps a set whose nets
match PATTERN as min(count, P) instances of nearly equal m (one draw each):
the fingers that the mismatch rows judge, kept as several instances.

    folded, report = fold_mos(text, "rafin_dtc")
    folded, report = fold_mos(text, "rafin_dtc", split=r"^p\\d$", parts=8)

`report` gives the instance counts before and after and the summed finger
width per net set, which the fold keeps (checked here: a fold that changed
it raises).
"""

from __future__ import annotations

import re
from collections import OrderedDict

__all__ = ["fold_mos", "FoldError", "MOS_MODELS"]

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
_SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FoldError(ValueError):
    """The netlist cannot be folded as asked (no such subcircuit, an
    unreadable device line, a fold that would change the devices)."""


def _value(text: str) -> float:
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise FoldError(f"cannot read the number {text!r}")
    return float(found.group(1)) * _SI[found.group(2)]


def _joined(lines):
    """Continuation lines (+) joined to the line before."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _parse_mos(line: str):
    words = line.split()
    if len(words) < 6 or not words[0][:1].upper() in ("X", "M"):
        return None
    model = words[5].lower()
    if model not in MOS_MODELS:
        return None
    nets = words[1:5]
    params = OrderedDict()
    for word in words[6:]:
        key, eq, value = word.partition("=")
        if not eq or not key or not value:
            raise FoldError(f"cannot read the parameter {word!r} in {line!r}")
        params[key.lower()] = value
    return words[0], nets, model, params


def _key(nets, model, params):
    d, g, s, b = nets
    m = params.pop("m", "1")
    if s < d:  # the symmetric device with drain and source exchanged
        d, s = s, d
        params = OrderedDict((_SWAP.get(k, k), v) for k, v in params.items())
    sizes = tuple(sorted(params.items()))
    return (model, d, g, s, b, sizes), m


def fold_mos(text: str, cell: str, split: str | None = None, parts: int = 8):
    """Folds the parallel MOS fingers of subcircuit `cell` in `text` (see the
    module's text); returns the new text and a report dict."""
    if parts < 1:
        raise FoldError("parts must be at least 1")
    lines = _joined(text.splitlines())
    start = next((i for i, ln in enumerate(lines)
                  if ln.split()[:2] and ln.split()[0].lower() == ".subckt" and ln.split()[1] == cell), None)
    if start is None:
        raise FoldError(f"no .subckt {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise FoldError(f".subckt {cell} has no .ends")
    pattern = re.compile(split) if split else None

    sets = OrderedDict()  # key -> [count, first name]
    kept = []
    before = 0
    width_in = {}
    for line in lines[start + 1:end]:
        parsed = _parse_mos(line) if line.strip() and not line.lstrip().startswith("*") else None
        if parsed is None:
            kept.append(line)
            continue
        name, nets, model, params = parsed
        if "w" not in params:
            raise FoldError(f"{name} has no w")
        key, m = _key(nets, model, params)
        count = int(round(_value(m)))
        if count < 1 or abs(_value(m) - count) > 1e-9:
            raise FoldError(f"{name}: m = {m} is not a whole number")
        before += 1
        entry = sets.setdefault(key, [0, name])
        entry[0] += count
        width_in[key[:5]] = width_in.get(key[:5], 0.0) + count * _value(params["w"])

    devices = []
    width_out = {}
    for key, (count, name) in sets.items():
        model, d, g, s, b, sizes = key
        n_parts = 1
        if pattern and any(pattern.search(net) for net in (d, g, s, b)):
            n_parts = min(count, parts)
        base, extra = divmod(count, n_parts)
        size_text = " ".join(f"{k}={v}" for k, v in sizes)
        for j in range(n_parts):
            m = base + (1 if j < extra else 0)
            devices.append(f"{name}_f{j} {d} {g} {s} {b} {model} {size_text} m={m}")
            w = dict(sizes)["w"]
            width_out[key[:5]] = width_out.get(key[:5], 0.0) + m * _value(w)
    for net_set, w in width_in.items():
        if abs(width_out.get(net_set, 0.0) - w) > 1e-12 * max(1.0, w / 1e-6):
            raise FoldError(f"the fold changed the width on {net_set}")
    body = [lines[start]] + devices + kept + [lines[end]]
    out = lines[:start] + body + lines[end + 1:]
    report = {"instances_before": before, "instances_after": len(devices), "sets": len(sets),
              "fingers": sum(c for c, _ in sets.values())}
    return "\n".join(out) + "\n", report
