"""Tests of the sign flop's trim in rafin.plant: the flop's effective offset
saff_offset_s + (code - 32) x saff_trim_step_s, known answers on both sides
of the flip, a code that moves the zero the wrong way caught, and refusal of
a garbled code or step. Every input is synthetic and made here."""

import numpy as np
import pytest

from rafin import plant as pl

VCTRL = np.array([0.3, 0.6, 0.9])


def params(**kw):
    f = np.array([[3.5e9 + (b - 8) * 33e6 + 160e6 * (v - 0.6) for v in VCTRL] for b in range(16)])
    base = dict(fref=125e6, vctrl=VCTRL, f_band=f, icp_a=25e-6 * (1 + np.arange(16)), r1=8e3, c1=75e-12,
                c2=3.6e-12, r3=15e3, c3=1.0e-12, vmid=0.6, dtc_delay_s=229e-12 + 2.28e-12 * np.arange(256))
    base.update(kw)
    return pl.PlantParams(**base)


def q_at(p, lead, code):
    """The flop's q with the feedback `lead` (s) before the reference, at trim `code`."""
    plant = pl.Plant(p, bias_en=0)
    plant.saff_code = code
    t_ref = 2e-9
    q = None
    if lead < 0:
        plant.fb_next = t_ref - lead  # the feedback's edge after the reference, already known
    for t, kind in sorted([(t_ref - lead, "fb_rise"), (t_ref, "ref_rise")]):
        r = plant.fire(kind, t)
        if kind == "ref_rise":
            q = r
    return q


def test_effective_offset_known_answer():
    """An untrimmed offset of 6.4 ps (the flop needs that lead: the saff
    bench's -6.4 ps) and 0.52 ps a code: 6.4 + (code - 32) x 0.52 ps."""
    p = params(saff_offset_s=6.4e-12, saff_trim_step_s=0.52e-12)
    plant = pl.Plant(p, bias_en=0)
    for code, want in ((32, 6.4e-12), (20, 0.16e-12), (0, 6.4e-12 - 32 * 0.52e-12), (63, 6.4e-12 + 31 * 0.52e-12)):
        plant.saff_code = code
        assert plant.saff_offset() == pytest.approx(want, abs=1e-16), code


def test_trim_moves_the_flip_both_ways():
    """Lead 3 ps: q = 1 with an offset of 2 ps at code 32; code 34 (2 + 2 x
    0.52 = 3.04 ps) reads 0, code 33 (2.52 ps) 1. Lag 1 ps (lead -1 ps):
    q = 0 at code 32, 1 at code 26 (2 - 6 x 0.52 = -1.12 ps: the flop's zero
    after the reference). A doubled step or a swapped sign reads otherwise."""
    p = params(saff_offset_s=2e-12, saff_trim_step_s=0.52e-12)
    assert q_at(p, 3e-12, 32) == 1
    assert q_at(p, 3e-12, 33) == 1
    assert q_at(p, 3e-12, 34) == 0
    assert q_at(p, -1e-12, 32) == 0
    assert q_at(p, -1e-12, 26) == 1
    assert q_at(p, -1e-12, 27) == 0   # 2 - 5 x 0.52 = -0.6 ps: still before the lag
    doubled = params(saff_offset_s=2e-12, saff_trim_step_s=1.04e-12)
    assert q_at(doubled, 3e-12, 33) == 0
    # no trim (step 0): the code does nothing
    flat = params(saff_offset_s=2e-12, saff_trim_step_s=0.0)
    assert q_at(flat, 3e-12, 63) == 1 and q_at(flat, 1e-12, 0) == 0


def test_trim_refuses_garbled_input():
    for bad in (-0.5e-12, float("nan"), 1e-9, "0.5p"):
        with pytest.raises(ValueError):
            params(saff_trim_step_s=bad)
    with pytest.raises(ValueError):
        params(saff_offset_s=6.4)   # picoseconds given as seconds
    plant = pl.Plant(params(saff_trim_step_s=0.52e-12), bias_en=0)
    for code in (64, -1, 3.5, True, None, "32"):
        plant.saff_code = code
        with pytest.raises(ValueError):
            plant.saff_offset()
    plant.saff_code = 64
    with pytest.raises(ValueError):
        plant.fire("ref_rise", 1e-9)


def test_params_round_trip_keeps_the_step(tmp_path):
    p = params(saff_offset_s=-4e-12, saff_trim_step_s=0.52e-12)
    p.to_json(tmp_path / "p.json")
    q = pl.PlantParams.from_json(tmp_path / "p.json")
    assert q.saff_trim_step_s == p.saff_trim_step_s and q.saff_offset_s == p.saff_offset_s
