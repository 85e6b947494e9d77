#!/usr/bin/env python3
"""Generates doc/vco_tuning.png: the VCO's tuning curves, every band.

Reads vco_tuning.csv, written by the vco bench (benches/vco_tb_tune.py) in
its run folder, and plots frequency against vctrl for the 16 bands, with the
control window (0.3-0.9 V) and the 3.55-3.70 GHz range marked. The title
names the corner found in the CSV's first line and the bench that made it;
the curves are schematic (transistor) figures.

Usage: python3 benches/vco_plot.py RUN_FOLDER_OR_CSV [OUTPUT_PNG]
(default output doc/vco_tuning.png under the project root). Exits non-zero
when the CSV is missing or garbled.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def main() -> None:
    if len(sys.argv) < 2:
        sys.exit("usage: vco_plot.py RUN_FOLDER_OR_CSV [OUTPUT_PNG]")
    src = Path(sys.argv[1])
    csv = src / "vco_tuning.csv" if src.is_dir() else src
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "vco_tuning.png"
    if not csv.is_file():
        sys.exit(f"vco_plot: {csv} does not exist")
    first = csv.open().readline()
    m = re.search(r"corner (\w+)", first)
    if not m:
        sys.exit(f"vco_plot: {csv} has no corner line")
    corner = m.group(1)
    data = np.loadtxt(csv, delimiter=",", skiprows=2, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        sys.exit(f"vco_plot: {csv} is garbled")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    bands = np.unique(data[:, 0]).astype(int)
    cmap = plt.get_cmap("viridis")
    for b in bands:
        rows = data[data[:, 0] == b]
        rows = rows[np.argsort(rows[:, 1])]
        ax.plot(rows[:, 1], rows[:, 2], "-o", ms=2.5, lw=1.2,
                color=cmap(b / max(bands.max(), 1)), label=f"{b}")
    ax.axhspan(3.55, 3.70, color="0.85", zorder=0, label="3.55-3.70 GHz")
    ax.axvline(0.3, color="0.5", ls="--", lw=0.8)
    ax.axvline(0.9, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"rafin_vco tuning, every band: schematic, {corner}, "
                 "benches/vco_tb_tune.py", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(title="band", fontsize=6, title_fontsize=7, ncol=2,
              loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
