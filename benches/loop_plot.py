#!/usr/bin/env python3
"""Generates doc/loop_lock.png, the lock transient of the transistor loop.

Reads loop_edges.csv and loop_vctrl.csv, which the loop bench
(benches/loop_tb_lock.py) leaves in its run folder, given as the argument,
e.g. build/signoff/rafin.sim.loop/spec/loop/tt after
`signoff sim signoff/rafin.toml loop --corner tt`.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: loop_plot.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    edges = np.loadtxt(folder / "loop_edges.csv", delimiter=",", ndmin=2)
    vctrl = np.loadtxt(folder / "loop_vctrl.csv", delimiter=",", ndmin=2)
    corner = folder.name
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    a.plot(edges[:, 0] * 1e6, edges[:, 1] * 1e12, ".", ms=2)
    a.axhline(20, color="grey", lw=0.5)
    a.axhline(-20, color="grey", lw=0.5)
    a.set_ylabel("feedback - reference (ps)")
    a.set_title(f"Rafin loop, N = 28.7, schematic (transistors), {corner}: loop bench", fontsize=9)
    b.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], lw=0.8)
    b.set_ylabel("vctrl (V)")
    b.set_xlabel("time (us)")
    for axis in (a, b):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    out = Path(__file__).resolve().parent.parent / "doc" / "loop_lock.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
