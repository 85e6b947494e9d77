#!/usr/bin/env python3
"""Plots the model bench's phase noise by source (model_noise.csv) to a
small PNG.

Usage: python3 benches/model_plot.py RUN_FOLDER/model_noise.csv doc/phase_noise.png "RUN NAME"

The CSV is what benches/model_tb.py writes at a corner: the closed loop's
output phase noise (model), each source's part and their sum, at the N
where the fractional-mode jitter is worst. The title names the run.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    src, dst, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    lines = src.read_text().splitlines()
    if len(lines) < 10 or not lines[0].startswith("#"):
        sys.exit(f"model_plot: {src} is not a model_noise.csv")
    title = lines[0].lstrip("# ").strip()
    names = lines[1].split(",")
    data = np.loadtxt(src, delimiter=",", skiprows=2, ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        sys.exit(f"model_plot: {src} is garbled")
    f = data[:, 0]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for k, name in enumerate(names[1:], start=1):
        label = name.removeprefix("L_").removesuffix("_dbc_hz")
        style = dict(color="k", lw=2.0) if label == "total" else dict(lw=1.0)
        ax.semilogx(f, data[:, k], label=label, **style)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(max(data[:, 1:].min(), data[:, -1].max() - 80) - 5, data[:, -1].max() + 10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    m = re.search(r"corner (\S+?):.*fractional mode (.*)$", title)
    if not m:
        sys.exit(f"model_plot: {src} does not say its corner and N")
    ax.set_title(f"{run}\ncorner {m.group(1)}, fractional mode {m.group(2)}: "
                 "estimate, schematic .noise and VCO ISF", fontsize=7)
    fig.tight_layout()
    fig.savefig(dst)
    print(f"model_plot: wrote {dst}")


if __name__ == "__main__":
    main()
