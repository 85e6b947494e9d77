"""rafin.netlist.fold_mos: parallel fingers folded into m= instances."""

import pytest

from rafin.netlist import FoldError, fold_mos

EXTRACTED = """* top
.subckt other a b
X0 a b a b sg13_lv_nmos w=1u l=0.13u
X1 a b a b sg13_lv_nmos w=1u l=0.13u
.ends other
* rafin_dtc, extracted by Magic
.subckt rafin_dtc a g7 p7 vss vdd e7
X0 a g7 p7 vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u
X1 p7 g7 a vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u
X2 a g7 p7 vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X3 p7 g7 a vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u
X4 g7 e7 vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u
X5 g7 e7 vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u m=3
X6 g7 e7 vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.6u l=0.13u
Cw0 a g7 1.2e-16
XC0 p7 vss cap_cmim w=13.435u l=13.435u
.ends rafin_dtc
"""


def devices(text, cell="rafin_dtc"):
    body = text.split(f".subckt {cell}")[1].split(".ends")[0]
    return [ln.split() for ln in body.splitlines()[1:] if ln.startswith("X") and "_f" in ln.split()[0]]


def m_of(words):
    return int(next(w for w in words if w.startswith("m=")).split("=")[1])


def test_known_fold():
    text, report = fold_mos(EXTRACTED, "rafin_dtc")
    devs = devices(text)
    # X0 and X1 are one set (drain and source exchanged, symmetric sizes);
    # X2 and X3 one more (the outer finger's as on the other side);
    # X4 and X5 (m=3) a set of 4; X6 (another width) its own
    assert report["instances_before"] == 7 and report["instances_after"] == 4
    assert report["fingers"] == 1 + 1 + 1 + 1 + 1 + 3 + 1
    by_name = {d[0]: d for d in devs}
    assert m_of(by_name["X0_f0"]) == 2 and m_of(by_name["X2_f0"]) == 2
    assert m_of(by_name["X4_f0"]) == 4 and m_of(by_name["X6_f0"]) == 1
    # X3's sizes are X2's once drain and source are exchanged: as/ps go with the source
    x2 = by_name["X2_f0"]
    assert x2[1:5] == ["a", "g7", "p7", "vss"] and "as=0.17p" in x2 and "ps=1.68u" in x2 and "ad=95f" in x2
    # every other line is kept, the other subcircuit untouched
    assert "Cw0 a g7 1.2e-16" in text and "XC0 p7 vss cap_cmim w=13.435u l=13.435u" in text
    assert "X1 a b a b sg13_lv_nmos w=1u l=0.13u" in text


def test_split_keeps_parts_with_mismatch():
    text, report = fold_mos(EXTRACTED, "rafin_dtc", split=r"^p\d$", parts=8)
    devs = devices(text)
    on_p7 = [d for d in devs if "p7" in d[1:5]]
    # the two switch sets have 2 fingers each: at most 8 parts -> 2 + 2 instances of m=1
    assert len(on_p7) == 4 and all(m_of(d) == 1 for d in on_p7)
    assert m_of(next(d for d in devs if d[0] == "X4_f0")) == 4  # not a plate net: one instance
    text3, _ = fold_mos(EXTRACTED.replace("m=3", "m=7"), "rafin_dtc", split=r"^g7$", parts=3)
    parts = sorted(m_of(d) for d in devices(text3) if d[0].startswith("X4_f"))
    assert parts == [2, 3, 3]  # 8 fingers in 3 parts of nearly equal m


def test_missing_or_garbled_fails():
    with pytest.raises(FoldError):
        fold_mos(EXTRACTED, "rafin_nokit")
    with pytest.raises(FoldError):
        fold_mos(EXTRACTED.replace(".ends rafin_dtc", ""), "rafin_dtc")
    with pytest.raises(FoldError):
        fold_mos(EXTRACTED.replace("w=0.3u l=0.13u m=3", "w=0.3u l=0.13u m=2.5"), "rafin_dtc")
    with pytest.raises(FoldError):
        fold_mos(EXTRACTED.replace("ad=57f pd=0.68u as=57f ps=0.68u w=0.6u", "ad=57f pd=0.68u as=57f ps w=0.6u"),
                 "rafin_dtc")
    with pytest.raises(FoldError):
        fold_mos(EXTRACTED, "rafin_dtc", parts=0)


def test_cells_for_run(tmp_path, capsys):
    from rafin.bench import cells_for_run
    src = tmp_path / "cells.spice"
    src.write_text(EXTRACTED)
    out = cells_for_run(str(src), tmp_path, mismatch=False)
    printed = capsys.readouterr().out
    assert "dtc_extracted = 1" in printed and "dtc_instances = 4" in printed
    assert out.read_text().count("_f0 ") == 4
    src.write_text(EXTRACTED.replace("* rafin_dtc, extracted by Magic\n", ""))
    cells_for_run(str(src), tmp_path, mismatch=True)
    printed = capsys.readouterr().out
    assert "dtc_extracted = 0" in printed and "dtc_instances = 6" in printed  # p7's two sets in 2 + 2
    src.write_text(EXTRACTED.replace(".subckt rafin_dtc", ".subckt rafin_nokit"))
    with pytest.raises(SystemExit):
        cells_for_run(str(src), tmp_path, mismatch=False)
