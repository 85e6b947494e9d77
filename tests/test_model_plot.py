"""The model bench's plot (benches/model_plot.py): it draws a model_noise.csv
and refuses a file that is not one."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "benches" / "model_plot.py"


def _csv(path, rows=20):
    f = np.logspace(4, np.log10(30e6), rows)
    lines = ["# model_tb, corner tt: output phase noise by source (model), fractional mode N = 29.1000, band 8",
             "f_hz,L_vco_dbc_hz,L_pump_dbc_hz,L_total_dbc_hz"]
    for x in f:
        lines.append(f"{x:.6e},{-100 - 20 * np.log10(x / 1e4):.3f},-120.000,{-99.0:.3f}")
    path.write_text("\n".join(lines) + "\n")


def _run(*args):
    return subprocess.run([sys.executable, str(PLOT), *map(str, args)], capture_output=True, text=True)


def test_plot_writes_a_small_png(tmp_path):
    src, dst = tmp_path / "model_noise.csv", tmp_path / "pn.png"
    _csv(src)
    r = _run(src, dst, "model bench, tt, a test run")
    assert r.returncode == 0, r.stderr
    assert dst.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert dst.stat().st_size < 80_000


def test_plot_refuses_garbled_or_missing_input(tmp_path):
    src, dst = tmp_path / "model_noise.csv", tmp_path / "pn.png"
    _csv(src)
    text = src.read_text().splitlines()
    src.write_text("\n".join(text[:5] + ["1e5,abc,-1,-2"] + text[6:]) + "\n")
    assert _run(src, dst, "run").returncode != 0
    src.write_text("\n".join(text[1:]) + "\n")  # no header line naming the corner
    assert _run(src, dst, "run").returncode != 0
    assert _run(tmp_path / "none.csv", dst, "run").returncode != 0
    assert not dst.exists()
