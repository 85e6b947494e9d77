"""A retimed clock's edges measured against the clock edges that launch them.

A divider whose output is retimed by its input clock launches each output
edge from one input-clock edge: the edge that clocks the retiming flop while
its data says "go". The output edge's time against that launching edge is
what a fractional divider must keep the same whatever the ratio (a
ratio-dependent edge is a fractional spur that a DTC cannot remove).

The launching edge is found through a marker: a node that rises within one
input period of the launching edge (the retiming flop's own output), so the
launching edge is the last input-clock edge before the marker's edge that
precedes the output edge. Every function works in seconds and refuses
(ValueError) input it cannot measure honestly.
"""

from __future__ import annotations

import numpy as np

__all__ = ["launch_delays", "largest_difference"]


def _edges(name, x, min_len=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < min_len:
        raise ValueError(f"{name}: needs a 1-D array of at least {min_len} edges")
    if not np.all(np.isfinite(a)) or np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: edge times must be finite and strictly increasing")
    return a


def launch_delays(out_edges, clock_edges, marker_edges, max_marker_lag):
    """For each output edge, its time (s) after the clock edge that launched it.

    out_edges: the output's timed edges; clock_edges: the input clock's
    edges (same direction as the retiming flop's active edge);
    marker_edges: the retiming flop's output edges, each within
    max_marker_lag (s) after its launching clock edge.

    For output edge k: the marker edge m is the last one before it; the
    launching clock edge c is the last clock edge before m, and m - c must
    not exceed max_marker_lag. Returns out_k - c as an array.

    Refuses (ValueError): empty, non-finite or unordered edges, a
    max_marker_lag that is not positive, an output edge with no marker edge
    or no clock edge before it, or a marker edge further than
    max_marker_lag from its clock edge (the marker is not the retiming
    flop's output, or the clock is the wrong one).
    """
    out = _edges("out_edges", out_edges)
    clk = _edges("clock_edges", clock_edges)
    mrk = _edges("marker_edges", marker_edges)
    lag = float(max_marker_lag)
    if not np.isfinite(lag) or lag <= 0:
        raise ValueError("max_marker_lag must be positive")
    delays = []
    for t in out:
        m = mrk[mrk < t]
        if m.size == 0:
            raise ValueError(f"no marker edge before the output edge at {t:.6e} s")
        c = clk[clk < m[-1]]
        if c.size == 0:
            raise ValueError(f"no clock edge before the marker edge at {m[-1]:.6e} s")
        if m[-1] - c[-1] > lag:
            raise ValueError(f"the marker edge at {m[-1]:.6e} s lags its clock edge by "
                             f"{m[-1] - c[-1]:.3e} s, more than {lag:.3e} s")
        delays.append(t - c[-1])
    return np.array(delays)


def largest_difference(values):
    """max - min of a set of figures (for example one edge time a ratio).

    Refuses (ValueError) fewer than two values or a non-finite one."""
    v = np.asarray(list(values), dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("largest_difference: needs two or more finite values")
    return float(v.max() - v.min())
