"""The flop's 11 trim nets in the benches' decks: the loop bench bridges
the logic's registered decode to rafin_pll's ports, each through 500 ohm,
in the wrapper's bit order; the saff bench drives them from a code through
rafin.sign.trim_nets; rafin_pll and rafin_saff name the same ports."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_tb_lock  # noqa: E402
import saff_tb_resolve  # noqa: E402
from rafin import sign  # noqa: E402


def subckt_ports(path, name):
    text = path.read_text()
    m = re.search(rf"^\.subckt {name} (.*?)\n(?!\+)", text, re.M | re.S)
    assert m, f"no .subckt {name} in {path}"
    return m.group(1).replace("\n+", " ").split()


def test_saff_and_pll_ports():
    saff = subckt_ports(ROOT / "analog" / "rafin_saff.spice", "rafin_saff")
    assert saff == ["clk", "d", *sign.TRIM_NETS, "q", "qb", "vdd", "vss"]
    pll = subckt_ports(ROOT / "analog" / "rafin_pll.spice", "rafin_pll")
    assert [p for p in pll if p in sign.TRIM_NETS] == list(sign.TRIM_NETS)
    assert not any(re.fullmatch(r"st[0-5]|t[0-5]", p) for p in pll)
    xsaff = [line for line in (ROOT / "analog" / "rafin_pll.spice").read_text().splitlines()
             if line.startswith("xsaff")][0].split()
    assert xsaff[3:14] == list(sign.TRIM_NETS)


def test_loop_deck_bridges_the_trim_nets_through_500_ohm(monkeypatch):
    monkeypatch.setattr(loop_tb_lock, "LOGIC", "core")
    text = loop_tb_lock.deck(Path("h.spice"), Path("n.spice"), Path("x.vvp"), 1.2, {"band": 8, "icp": 7},
                             0.69, Path("d"), 68e-9, {})
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("xpll"))
    xpll = " ".join(line.lstrip("+") for line in lines[start:start + 3]).split()
    pll = subckt_ports(ROOT / "analog" / "rafin_pll.spice", "rafin_pll")
    assert xpll[-1] == "rafin_pll" and xpll[1:-1] == pll[:len(pll) - 2] + ["vdd", "0"]
    for n in sign.TRIM_NETS:
        assert f"rt_{n} {n}_l {n} 500" in lines, n
    core = next(line for line in lines if line.startswith("acore"))
    outs = core.split("] [")[1].split("]")[0].split()
    trim = [o[2:-2] for o in outs[-11:]]
    assert trim == ["sa4", "sa3", "sa2", "sa1", "sa0", "sax", "sb4", "sb3", "sb2", "sb1", "sb0"]
    assert len(outs) == 40   # rafin_core_cosim's dout[28:0], then dtrim[10:0]
    # dout[28:25] is the DTC's range code, r3 first, onto rafin_pll's dtcr3..dtcr0
    assert [o[2:] for o in outs[:4]] == ["dtcr3", "dtcr2", "dtcr1", "dtcr0"]
    dac = next(line for line in lines if line.startswith("adac"))
    assert all(f"{n}_l" in dac.split("] [")[1] for n in sign.TRIM_NETS)


def test_loop_deck_names_the_logic_by_its_file_name_alone(monkeypatch):
    # ngspice lowercases the path given to d_cosim: a run folder with
    # capitals must not reach the deck (ngspice runs in the run folder)
    monkeypatch.setattr(loop_tb_lock, "LOGIC", "core")
    text = loop_tb_lock.deck(Path("h.spice"), Path("n.spice"), Path("/tmp/tmp.kGIIccJg8H/run/logic_open.vvp"),
                             1.2, {"band": 8, "icp": 7, "range": 6}, 0.69, Path("d"), 68e-9, {})
    model = [line for line in text.splitlines() if line.startswith(".model core_rafin")]
    assert model == ['.model core_rafin d_cosim(simulation="ivlng" sim_args=["logic_open.vvp"] delay=10.3p)']
    assert "kGIIccJg8H" not in text
    with pytest.raises(SystemExit) as stop:
        loop_tb_lock.deck(Path("h.spice"), Path("n.spice"), Path("/tmp/run/Logic.vvp"),
                          1.2, {"band": 8, "icp": 7, "range": 6}, 0.69, Path("d"), 68e-9, {})
    assert stop.value.code != 0


def test_loop_deck_without_the_trim_logic_holds_code_32(monkeypatch):
    monkeypatch.setattr(loop_tb_lock, "LOGIC", "cosim")
    lines = loop_tb_lock.trim_lines(1.2)
    for n in sign.TRIM_NETS:
        assert f"vt_{n} {n}_l 0 1.2" in lines and f"rt_{n} {n}_l {n} 500" in lines


def test_saff_bench_drives_the_decoded_code():
    lines = saff_tb_resolve.trim_lines(1.2, 45)
    levels = {}
    for line in lines:
        m = re.fullmatch(r"Vt_(\w+) \1s 0 ([0-9.]+)", line)
        if m:
            levels[m.group(1)] = round(float(m.group(2)) / 1.2)
    assert levels == sign.trim_nets(45)
    assert sign.trim_units(levels) == (0, 13)
    assert all(f"Rt_{n} {n}s {n} 500" in lines for n in sign.TRIM_NETS)
    with pytest.raises(ValueError):
        saff_tb_resolve.trim_lines(1.2, 64)
