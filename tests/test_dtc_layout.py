"""Tests of the DTC's layout script (layout/rafin_dtc.py): drawn in a
temporary folder with the kit's PCells, its GDS holds the top cell
rafin_dtc, a label for every port on a metal label layer of the top cell,
the schematic's 887 MOS fingers (gates: GatPoly over Activ) and 8 MIMs.
Reading the GDS goes through a second `klayout -zz` run, so the tests need
KLayout and the kit, as the layout does; without them they fail."""

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PORTS = {"in", "out", "vdd", "vss"} | {f"d{k}" for k in range(8)} | {f"r{k}" for k in range(4)}

READER = r"""
import json
import klayout.db as db
ly = db.Layout()
ly.read(gds)
tops = [c.name for c in ly.top_cells()]
top = ly.top_cell()
labels = {}
for layer in (8, 10):  # Metal1, Metal2 label texts (datatype 25), top cell only
    for shape in top.shapes(ly.layer(layer, 25)).each():
        if shape.is_text():
            labels[shape.text_string] = layer
def region(layer):
    return db.Region(top.begin_shapes_rec(ly.layer(layer, 0)))
gates = (region(5) & region(1)).merged()
mims = region(36).merged()
with open(out, "w") as f:
    json.dump({"tops": tops, "labels": labels, "gates": gates.count(), "mims": mims.count(),
               "width": top.dbbox().width(), "height": top.dbbox().height()}, f)
"""


def _klayout(script, **defs):
    env = dict(os.environ, KLAYOUT_PATH=str(KIT))
    args = ["klayout", "-zz"]
    for key, value in defs.items():
        args += ["-rd", f"{key}={value}"]
    return subprocess.run(args + ["-r", str(script)], cwd=defs.get("cwd", ROOT), env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    if not KIT.is_dir():
        pytest.fail(f"the kit's KLayout files are not in {KIT}: the layout can't be drawn")
    tmp = tmp_path_factory.mktemp("dtc_layout")
    gds = tmp / "rafin_dtc.gds"
    run = _klayout(ROOT / "layout" / "rafin_dtc.py", gds=gds, png=tmp / "dtc_layout.png")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ERROR" not in run.stdout + run.stderr, run.stdout + run.stderr
    reader = tmp / "read.py"
    reader.write_text(READER)
    out = tmp / "found.json"
    run = _klayout(reader, gds=gds, out=out)
    assert run.returncode == 0 and out.exists(), run.stdout + run.stderr
    return {"found": json.loads(out.read_text()), "tmp": tmp, "log": run.stdout}


def test_top_cell_is_rafin_dtc(drawn):
    assert drawn["found"]["tops"] == ["rafin_dtc"]


def test_every_port_is_labelled_on_metal_and_nothing_else(drawn):
    assert set(drawn["found"]["labels"]) == PORTS
    assert drawn["found"]["labels"]["out"] == 10 and drawn["found"]["labels"]["in"] == 8
    assert all(drawn["found"]["labels"][f"r{k}"] == 8 for k in range(4))


def test_device_counts_are_the_schematics(drawn):
    # chain 16 fingers (I3 in 4 + 2); per bit k: first inverter 2 m_k, output inverter and
    # switch 3 * 2^k fingers (m_k = 1, 1, 1, 1, 2, 4, 8, 16); per range leg k:
    # its inverter 2, its switch and driver 2 * 2^k fingers
    first = [1, 1, 1, 1, 2, 4, 8, 16]
    bits = sum(2 * m + 3 * 2 ** k for k, m in enumerate(first))
    legs = sum(2 + 2 * 2 ** k for k in range(4))
    assert drawn["found"]["gates"] == 16 + bits + legs == 887
    assert drawn["found"]["mims"] == 8


def test_png_is_written_and_small(drawn):
    png = drawn["tmp"] / "dtc_layout.png"
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 500_000


def test_outline_is_the_floorplans(drawn):
    # about 209 x 30.1 um: a wrong row pitch or a lost column moves it by far more
    assert drawn["found"]["width"] == pytest.approx(207.9, abs=2.0)
    assert drawn["found"]["height"] == pytest.approx(30.1, abs=0.5)


def test_missing_kit_fails_loudly(tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=str(tmp_path))  # no PCells here
    run = subprocess.run(["klayout", "-zz", "-rd", f"gds={tmp_path / 'x.gds'}", "-rd", "png=none",
                          "-r", str(ROOT / "layout" / "rafin_dtc.py")], env=env, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode != 0 or "ERROR" in run.stdout + run.stderr
    assert not (tmp_path / "x.gds").exists()


def _drawn_with(tmp_path, w_leg, w_i2p):
    """The script with its two widths replaced, drawn into tmp_path: (run, gates)."""
    script = (ROOT / "layout" / "rafin_dtc.py").read_text()
    edited = script.replace("\nW_LEG = 1.04 ", f"\nW_LEG = {w_leg} ").replace("\nW_I2P = 4.9 ", f"\nW_I2P = {w_i2p} ")
    assert edited.count(f"\nW_LEG = {w_leg} ") == 1 and edited.count(f"\nW_I2P = {w_i2p} ") == 1
    copy = tmp_path / "rafin_dtc.py"
    copy.write_text(edited)
    gds = tmp_path / "w.gds"
    run = _klayout(copy, gds=gds, png="none")
    if run.returncode != 0 or not gds.exists():
        return run, None
    reader = tmp_path / "read.py"
    reader.write_text(READER)
    out = tmp_path / "found.json"
    assert _klayout(reader, gds=gds, out=out).returncode == 0
    return run, json.loads(out.read_text())


@pytest.mark.parametrize("w_leg, w_i2p", [(0.4, 2.4), (1.2, 6.0)])
def test_widths_at_their_extremes_keep_the_drawing(tmp_path, w_leg, w_i2p):
    # the leg finger and I2's PMOS may move within 0.4-1.2 / 2.4-6.0 um:
    # the same fingers, ports and outline at both ends
    run, found = _drawn_with(tmp_path, w_leg, w_i2p)
    assert found is not None, run.stdout + run.stderr
    assert found["gates"] == 887 and set(found["labels"]) == PORTS
    assert found["width"] == pytest.approx(207.9, abs=2.0)
    assert found["height"] == pytest.approx(30.1, abs=0.5)


@pytest.mark.parametrize("w_leg, w_i2p", [(1.4, 4.9), (1.04, 6.5)])
def test_a_width_out_of_its_range_fails(tmp_path, w_leg, w_i2p):
    run, found = _drawn_with(tmp_path, w_leg, w_i2p)
    assert found is None
    assert "AssertionError" in run.stdout + run.stderr
