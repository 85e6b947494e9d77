"""The DTC's delay curve as the dtc bench writes it and the model reads it:
its back-steps, and its CSV file (one row a code: code, delay in ps)."""

from __future__ import annotations

from pathlib import Path

import numpy as np

__all__ = ["back_steps", "write_delays_csv", "read_delays_csv"]


def back_steps(delays) -> int:
    """How many steps between adjacent codes do not rise (delay[k+1] <=
    delay[k]); 0 for a monotonic curve. Refuses (ValueError) fewer than two
    delays or a non-finite one."""
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size < 2:
        raise ValueError("back_steps: need a 1-D curve of at least two delays")
    if not np.all(np.isfinite(d)):
        raise ValueError("back_steps: a delay is not finite")
    return int(np.count_nonzero(np.diff(d) <= 0))


def write_delays_csv(path, delays_s, comment: str) -> None:
    """Writes `code,delay_ps` rows for codes 0.. (delays in seconds), after
    one '#' line holding `comment`."""
    d = np.asarray(delays_s, dtype=float)
    if d.ndim != 1 or d.size < 2 or not np.all(np.isfinite(d)):
        raise ValueError("write_delays_csv: need finite delays of at least two codes")
    rows = [f"# {comment}", "code,delay_ps"]
    rows += [f"{k},{x * 1e12:.5f}" for k, x in enumerate(d)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_delays_csv(path, n_codes: int = 256) -> np.ndarray:
    """Reads what write_delays_csv wrote: the delays (s) of codes 0 ..
    n_codes-1. Refuses (ValueError) a missing file, a wrong header, codes
    out of order or missing, a value that is not a finite number."""
    path = Path(path)
    try:
        lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    except OSError as error:
        raise ValueError(f"read_delays_csv: {error}") from error
    if not lines or lines[0].strip() != "code,delay_ps":
        raise ValueError(f"read_delays_csv: {path} has no 'code,delay_ps' header")
    rows = lines[1:]
    if len(rows) != n_codes:
        raise ValueError(f"read_delays_csv: {path} holds {len(rows)} codes, not {n_codes}")
    out = np.empty(n_codes)
    for k, row in enumerate(rows):
        parts = row.split(",")
        try:
            code, value = int(parts[0]), float(parts[1])
        except (ValueError, IndexError) as error:
            raise ValueError(f"read_delays_csv: row {k + 2}: {row!r}") from error
        if code != k or len(parts) != 2 or not np.isfinite(value):
            raise ValueError(f"read_delays_csv: row {k + 2}: {row!r}")
        out[k] = value * 1e-12
    return out
