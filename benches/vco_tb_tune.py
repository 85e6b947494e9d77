#!/usr/bin/env python3
"""vco bench: the tuning curves of rafin_vco, every band over the control window.

What it runs: the transistor VCO (rafin_vco with its coil, rafin_coil) with its
real loads on the tank -- the divider buffer rafin_divbuf (loaded by the TSPC
2/3 cell rafin_div23_tspc when the netlist holds it, else by a 10 fF estimate
of that cell's clock input) and the output buffer rafin_obuf (50 fF on each
output, the transceiver's LO load) -- at the corner that signoff gives it.

For each band code 0..15 one ngspice deck runs a short transient at each
control voltage of VCTRL_POINTS (0.3, 0.55, 0.65, 0.9 V: 64 transients of
3.5 ns at 4 ps steps, one ngspice at a time): the oscillation starts from an
initial condition (the tank held IC_KICK = 0.03 V either side of vdd at the
operating point, then released), and the mean frequency is the
least-squares slope of the rising zero crossings of v(outp) - v(outn) over
SETTLE..TSTOP = 1.5..3.5 ns (measure.crossings / measure.mean_frequency).
A point whose swing or frequency still moves between the two halves of
that window by more than SWING_TOL (3 %) or F_TOL_PPM (300 ppm) fails the
bench (steady_frequency).

What the short window reads. Slow parts follow the start: the tank's
amplitude (0.5-2 ns; it moves the frequency through the varactors' C-V),
the bias of the buffers' self-biased input inverters (0.3-0.5 ns high-pass
corners), in the top bands the floating bottom plates of the bank's off
bits (30 kohm), and the start's charge on vctrl: the varactors' mean charge
moves with the tank's swing, so vctrl sits up to 9.4 mV above its point
once the tank swings and returns only through R3 (15 kohm) with C3 and the
varactors, about 15.6 ns (band 8 at 0.6 V, tt). The bench prints that
offset (dvctrl_min_mv, dvctrl_max_mv: the mean of v(vctrl) over the
window's whole cycles, less the point's voltage). Against the bench of 16
bands x 7 voltages read over 4.5..8 ns from a 0.05 V start (112 transients
of 8 ns, 617-780 s of ngspice a corner on 8 busy cores), this one read
fmin and fmax within 0.6 MHz, every Kvco within 1.2 % and the overlap
within 0.9 point at tt, ss and ff, in 127-161 s (runs of 2026-12-20
12:04-13:02 UTC, schematic; see the failure note on the vco bench's run
time): far inside the rows' margins (over 100 MHz, and 70 points of
overlap). Neither bench reads the fully settled tank: 45-50 ns after the
start (vctrl within 0.4 mV of its point; tt, 50 ns runs of this deck,
2026-12-20 13:09-13:11 UTC, schematic) band 0 at 0.3 V ran 0.19 MHz, band
8 at 0.55 and 0.65 V 0.83 and 1.02 MHz below this bench's figures and band
15 at 0.9 V 0.23 MHz above; band 8's Kvco there was 158.7 MHz/V, against
160.6 here and 161.4 in the 7-voltage bench.

Stimulus (stand-ins for the neighbouring blocks):
  - vctrl from a DC source through the loop filter's R3 = 15 kohm with its
    C3 = 0.8 pF at vctrl (the filter's output impedance at the VCO);
  - band bits as 0 / vdd levels through 1 kohm (a logic output);
  - the tail's reference from rafin_bias's ivco_ref, wired as rafin_pll
    wires it (enabled), through a 0 V source that reads it; its other
    outputs loaded by their next stages' equivalents (icp_ref by a diode
    equal to the pump's input diode, vmid by 10 fF, each bias line by
    rafin_pll's 10 fF wire; see BIAS_LINES). Until 2026-12-22 an ideal
    50 uA source stood there, while rafin_bias's beta multiplier gave
    32.4-76.6 uA over the corners: the bench then judged the VCO at a
    current the IP never gave it at ss_cold and ff_hot;
  - separate supplies for the VCO core, the two buffers and the bias
    block, so that each current is read on its own.

Figures printed (name = number), all schematic (transistor) figures:
  fmin_ghz            band 0 at vctrl 0.3 V
  fmax_ghz            band 15 at vctrl 0.9 V
  overlap_pct         least overlap of adjacent bands over the window, as a
                      share of the step between their frequencies at 0.6 V
  kvco_bN_mhz_v       Kvco of band N at the window's middle (0.55..0.65 V)
  fmid_bN_ghz         band N at vctrl 0.6 V: the cubic through its four
                      points (on the 7-voltage bench's runs at tt, ss and
                      ff of 2026-12-20 12:04-12:51 UTC the cubic through
                      their 0.3, 0.55, 0.65 and 0.9 V points lay within
                      0.08 MHz of their 0.6 V runs, the chord of 0.55 /
                      0.65 V up to 0.41 MHz off)
  kvco_min_mhz_v, kvco_max_mhz_v   the least and greatest of those
  ivco_ma             VCO core supply current (band 8, the mean of its runs
                      at 0.55 and 0.65 V)
  ibuf_ma             both buffers' supply current (the same)
  iref_ua             the tail's reference current from rafin_bias (the
                      same runs)
  ibias_ua            rafin_bias's whole supply current (both references,
                      the beta multiplier and vmid's divider; the same)
  pwr_mw              core + buffers + the tail's reference, at vdd
  swing_vpp           differential peak-to-peak at the tank (the same)
  swing_min_vpp       the least differential peak-to-peak over the 64 points
                      (band 0 at 0.3 V in every run so far)
  vpeak_v             the highest single-ended tank voltage over the 64
                      points
  cvctrl_ff           small-signal capacitance into vctrl at the DC operating
                      point (band 8, vctrl 0.6 V, 1 MHz)
  divbuf_trise_ps, divbuf_tfall_ps   20-80 % edges of the divider clock,
                      band 15 at 0.9 V (the highest frequency)
  divbuf_vhi_v, divbuf_vlo_v         its high and low levels there (95th and
                      5th percentiles of the waveform)
  divbuf_swing_min_v  the least of that swing (95th - 5th percentile) over
                      the 64 points
  obuf_vpp            single-ended swing of the LO output there
  band_3p5875, vctrl_3p5875_v        the band whose 0.6 V frequency is nearest
                      3.5875 GHz (28.7 x 125 MHz) and the control voltage that
                      gives 3.5875 GHz in it (on the cubic through its
                      four points)
  dvctrl_min_mv, dvctrl_max_mv       the least and greatest offset of vctrl
                      from its point over the read windows (see above)
  settle_swing_pct, settle_freq_ppm  the largest change of swing and of
                      frequency between the halves of a read window over
                      the 64 points (the limits: 3 % and 300 ppm)
  ngspice_s           seconds of ngspice, all runs
  div_load_tspc       1 when the TSPC cell loads the divider buffer, 0 when
                      the 10 fF estimate does
The tank's swing and its devices' peak voltages, figures for the datasheet
(no row judges them), each the extreme over the 64 points, read over the
whole cycles of each point's window (first to last rising edge) and
printed with the band and control voltage where it was read:
  swing_dpk_min_v, swing_dpk_max_v   the least and greatest differential
                      peak (half of v(outp) - v(outn)'s peak-to-peak)
  amp_min_v           the least single-ended amplitude (half of the
                      smaller node's peak-to-peak): what the divider and
                      output buffers are designed for
  outp_min_v, outp_max_v, outn_min_v, outn_max_v   each node's extremes
  G_vgs_max_v, G_vgd_max_v, G_vds_max_v   the largest |Vgs|, |Vgd|, |Vds|
                      over a cycle of the devices of group G
                      (peak_voltages, PEAK_DEVICES): pair (XM1, XM2), tail
                      (XMt), varactor (XMvp, XMvn; source and drain on
                      vctrl, so no Vds), switch (the band switches XMs0-3)
                      and divbuf_in (rafin_divbuf's input pair)
  lim_vgs_v, lim_bvds_v, lim_vds_model_v   the ratings beside them: SG13G2
                      Process Specification Rev. 1.2, section 2.1 NMOS,
                      VGS <= 1,65 V at 125 C (for Vgs and Vgd) and the
                      short-channel breakdown BVDSSN013 of 2.0 V at least;
                      and the 1.5 V maximum drain-source voltage that the
                      kit's sg13_lv model library states (its range)
It writes vco_tuning.csv (band, vctrl, frequency, swing; the four measured
control voltages of each band) for benches/vco_plot.py and
tests/cases/make_vco_tuning.py.

Dropped from the bench of 7 voltages a band: the runs at 0.45, 0.6 and
0.75 V (the curves' shape between the points). The plant of the logic bench
(rafin.plant) interpolates a vco_tuning.csv linearly: on these four points
that lies up to 0.41 MHz off at 0.6 V and up to 3.7 MHz at 0.45 and 0.75 V
(the same runs), where the cubic stays within 0.35 MHz.

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SPICE_USERINIT_DIR. Exits non-zero
when an ngspice run fails or any figure cannot be measured.
"""

from __future__ import annotations

import concurrent.futures
import os
import re
import subprocess
import time
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import env, fail  # noqa: E402

BANDS = list(range(16))
# Control voltages: the window's ends (0.3, 0.9 V), which fmin, fmax and the
# overlap read, and the pair 50 mV either side of its middle for Kvco. The
# frequency at the middle (0.6 V) is the cubic through the four points.
VCTRL_POINTS = [0.3, 0.55, 0.65, 0.9]
V_LO, V_MID, V_HI = 0.3, 0.6, 0.9
K_LO, K_HI = 0.55, 0.65
MID_BAND = 8
F_TARGET = 28.7 * 125e6
# Transient: 4 ps steps (63 in the fastest 252 ps cycle); the trapezoidal
# rule runs the tank slow by about (w h)^2 / 12, 0.07 % (2.5 MHz) at 4 ps
# and 3.6 GHz. Against 2 ps steps (this bench's runs of 2026-12-19 20:39
# UTC at tt, schematic) the 4 ps runs of 22:55 UTC read fmin and fmax 1.5
# and 1.4 MHz lower, Kvco 0.9 % higher (band 8: 161.4 against 160.0 MHz/V)
# and the overlap 1.6 points higher, in half the time (652 s against 1361 s
# of ngspice): far inside the rows' margins (over 100 MHz, and 70 points of
# overlap).
TSTEP = 4e-12
# The start: the tank held IC_KICK either side of vdd at the operating
# point, then released. Held there, the coil's half-windings (4.11 ohm
# each) carry IC_KICK / 4.11 ohm, and that current's energy in the 4 nH is
# what starts the oscillation: 0.03 V gives 7.3 mA, 0.107 pJ, against
# 0.10-0.17 pJ in the settled tank over the bands at ss, tt and ff (its
# swing and frequency in the 7-voltage bench's runs). The 7-voltage bench's
# 0.05 V (0.30 pJ) overshot the swing by 25 % (band 8 at 0.6 V, tt) and
# took 4 ns to settle; 0.02 V (0.047 pJ) left the bottom bands growing for
# 2.5 ns (band 0 at 0.3 V, ff: 101 ppm between the window's halves).
IC_KICK = 0.03
# The frequency is read over SETTLE..TSTOP (6-8 rising crossings in the
# runs at the five corners). See the header for what the window's place
# does to the figures.
SETTLE = 1.5e-9
TSTOP = 3.5e-9
# Steady: at least MIN_EDGES rising zero crossings in the window, the
# swing of its second half within SWING_TOL of its first half's, and the
# frequencies over the first and the last half of its edges within
# F_TOL_PPM of each other.
MIN_EDGES = 5
SWING_TOL = 0.03
F_TOL_PPM = 300.0
# One ngspice process at a time: signoff hands each run of a bench one of
# the machine's cores, and a second process here would share it with
# another bench's run (in CI, five vco runs of two processes each put 13
# processes on 8 cores and slowed the loop, the critical path).
JOBS = 1


# The tail's reference: rafin_bias, wired as rafin_pll wires it (enabled,
# as in the loop: en at its supply), its ivco_ref into the VCO's itail
# through a 0 V source (Vmi, which reads the reference current), its
# other outputs loaded by their next stages' equivalents as the pump and
# bias benches load them: icp_ref by a diode equal to the pump's input
# diode (rafin_cp's Mref, 2 fingers of 1 um / 2 um), vmid by 10 fF (it
# feeds only the filter's hold switch), and each bias line by rafin_pll's
# estimated 10 fF wire. BIAS_BEGIN / BIAS_END bracket the lines so that a
# noise deck can put a noiseless source of the same current in their place
# (ideal_reference).
BIAS_BEGIN = "* ---- the VCO tail's reference: rafin_bias (as rafin_pll wires it)"
BIAS_END = "* ---- end of the reference"
BIAS_LINES = [
    BIAS_BEGIN,
    "Xbias vddr vmid icp_ref ivco_ref vddr 0 rafin_bias",
    "Vmi ivco_ref itail 0",
    "* icp_ref's next stage: the pump's input diode (rafin_cp Mref)",
    "XMl1 icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u",
    "* vmid feeds only the filter's hold switch: 10 fF; the bias lines' wires (rafin_pll)",
    "Cvm vmid 0 10f",
    "Cw_icpref icp_ref 0 10f",
    "Cw_ivcoref itail 0 10f",
    BIAS_END,
]


def ideal_reference(deck: str, amps: float) -> str:
    """The deck with the bias block (BIAS_BEGIN..BIAS_END) replaced by a
    noiseless current source of `amps` into itail from vddr: for a .noise
    deck whose reference noise is counted on its own (the model bench's
    pushing of rafin_bias's measured noise). Refuses (ValueError) a deck
    without the block and a current that is not positive and finite."""
    if not (np.isfinite(amps) and amps > 0):
        raise ValueError(f"ideal_reference: {amps} A is not a current")
    a, b = deck.find(BIAS_BEGIN), deck.find(BIAS_END)
    if a < 0 or b < a:
        raise ValueError("ideal_reference: the deck holds no bias block")
    return (deck[:a] + f"* rafin_bias's ivco_ref at this corner, noiseless\nIref vddr itail {amps:.6e}\n"
            + deck[b + len(BIAS_END) + 1:])


# The devices whose terminal voltages the bench reads over the steady
# cycles (peak_voltages): (group, name, drain, gate, source) as columns of
# the run's record ("0" for ground). The varactors' source and drain are
# both on vctrl (their Vds is 0; their Vgs is the gate's swing over vctrl);
# the band switches' gates sit at vdd (vddv) between the two bottom
# plates; the divider buffer's input pair (rafin_divbuf XM1, XM2) has its
# gates on the tank.
PEAK_DEVICES = [
    ("pair", "XM1", "v(outp)", "v(outn)", "v(xvco.tail)"),
    ("pair", "XM2", "v(outn)", "v(outp)", "v(xvco.tail)"),
    ("tail", "XMt", "v(xvco.tail)", "v(itail)", "0"),
    ("varactor", "XMvp", "v(vctrl)", "v(xvco.gp)", "v(vctrl)"),
    ("varactor", "XMvn", "v(vctrl)", "v(xvco.gn)", "v(vctrl)"),
    *[("switch", f"XMs{k}", f"v(xvco.a{k}p)", "v(vddv)", f"v(xvco.a{k}n)") for k in range(4)],
    ("divbuf_in", "XM1", "v(xdb.on)", "v(outn)", "v(xdb.cs)"),
    ("divbuf_in", "XM2", "v(xdb.op)", "v(outp)", "v(xdb.cs)"),
]
PEAK_GROUPS = ["pair", "tail", "varactor", "switch", "divbuf_in"]
# The ratings beside them: the kit's process specification ("SG13G2
# Process Specification", Rev. 1.2, 2023-12-20), section 2.1 NMOS: the
# parameter table is headed "VGS <= 1,65 V @ 125 C" (the gate oxide's
# stress condition; it bounds |Vgs| and |Vgd| alike), and the short-channel
# breakdown BVDSSN013 is 2.0 V at least (measurement A.f1: VGS = VBS = 0,
# 10 nA/um). The kit's ngspice model library for sg13_lv (cornerMOSlv.lib,
# PSP 103.6) states its maximum drain-source voltage as 1.5 V: the model's
# own range, the tighter of the two, printed beside.
LIM_VGS = 1.65
LIM_BVDS = 2.0
LIM_VDS_MODEL = 1.5
PEAK_COLUMNS = sorted({c for _, _, *cols in PEAK_DEVICES for c in cols if c != "0"})


def peak_voltages(w: dict[str, np.ndarray], devices, t0: float, t1: float) -> dict:
    """The largest |Vgs|, |Vgd| and |Vds| of each device over t0..t1.

    w: a run's record (load: "time" and node voltages by column name);
    devices: (group, name, drain, gate, source) tuples of column names
    ("0" for ground). Returns {(group, name): (vgs, vgd, vds)} in volts,
    each the largest absolute value over the samples in t0..t1.
    Refuses (ValueError): a missing column, a non-finite sample in the
    window, a window outside the record or holding fewer than 20 samples.
    """
    if "time" not in w:
        raise ValueError("peak_voltages: no column time")
    t = np.asarray(w["time"], dtype=float)
    if not (t0 < t1) or t.size < 2 or t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise ValueError(f"peak_voltages: window {t0:g}..{t1:g} s outside the record")
    k = (t >= t0) & (t <= t1)
    if np.count_nonzero(k) < 20:
        raise ValueError(f"peak_voltages: {np.count_nonzero(k)} samples in the window")

    def col(name):
        if name == "0":
            return np.zeros(np.count_nonzero(k))
        if name not in w:
            raise ValueError(f"peak_voltages: no column {name}")
        v = np.asarray(w[name], dtype=float)
        if v.shape != t.shape:
            raise ValueError(f"peak_voltages: column {name} has {v.size} samples, time {t.size}")
        v = v[k]
        if not np.all(np.isfinite(v)):
            raise ValueError(f"peak_voltages: column {name} is not finite")
        return v

    out = {}
    for group, name, d, g, s in devices:
        vd, vg, vs = col(d), col(g), col(s)
        out[(group, name)] = (float(np.max(np.abs(vg - vs))), float(np.max(np.abs(vg - vd))),
                              float(np.max(np.abs(vd - vs))))
    return out


def tank_swing(w: dict[str, np.ndarray], t0: float, t1: float) -> dict:
    """The tank's swing over t0..t1: the differential peak (half of vd's
    peak-to-peak), each node's min and max, and the least of the two
    nodes' single-ended amplitudes (half their peak-to-peak). Refuses
    (ValueError) what peak_voltages refuses."""
    peak_voltages(w, [("tank", "nodes", "v(outp)", "v(outn)", "vd")], t0, t1)  # the checks
    t = w["time"]
    k = (t >= t0) & (t <= t1)
    vd, vp, vn = w["vd"][k], w["v(outp)"][k], w["v(outn)"][k]
    return {"dpk": 0.5 * float(vd.max() - vd.min()),
            "outp_min": float(vp.min()), "outp_max": float(vp.max()),
            "outn_min": float(vn.min()), "outn_max": float(vn.max()),
            "amp": 0.5 * min(float(vp.max() - vp.min()), float(vn.max() - vn.min()))}


def has_tspc(netlist: Path) -> bool:
    text = netlist.read_text()
    return re.search(r"^\s*\.subckt\s+rafin_div23_tspc\b", text, re.I | re.M) is not None


def common_deck(header: str, netlist: str, band: int, tspc: bool) -> str:
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [
        f"* vco_tb_tune: rafin_vco band {band} with its loads",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "* trapezoidal integration: the project's method for oscillators (no",
        "* numerical damping of the tank, unlike gear)",
        ".options method=trap",
        "Vvco vddv 0 {vdd}",
        "Vbuf vddb 0 {vdd}",
        "Vref vddr 0 {vdd}",
        *BIAS_LINES,
        "* control voltage through the loop filter's R3 with its C3",
        "Vctl vcs 0 0.6",
        "R3 vcs vctrl 15k",
        "C3 vctrl 0 0.8p",
    ]
    for k, b in enumerate(bits):
        lines.append(f"Vb{k} b{k}s 0 {{{b}*vdd}}")
        lines.append(f"Rb{k} b{k}s b{k} 1k")
    lines += [
        "Xvco vctrl b0 b1 b2 b3 outp outn itail vddv 0 rafin_vco",
        "Xdb outp outn dclk vddb 0 rafin_divbuf",
    ]
    if tspc:
        lines += [
            "* the divider's first 2/3 cell as the divider buffer's load (divide by 2)",
            "Vdiv vddd 0 {vdd}",
            "Xd23 dclk 0 0 dfo dmo vddd 0 rafin_div23_tspc",
            "* its outputs' loads: the next 2/3 cell's clock input and wire",
            "Cdfo dfo 0 10f",
            "Cdmo dmo 0 2f",
        ]
    else:
        lines += [
            "* the TSPC 2/3 cell's clock input, estimated (the cell is not in the netlist)",
            "Cdl dclk 0 10f",
        ]
    lines += [
        "Xob outp outn lop lon vddb 0 rafin_obuf",
        "* the transceiver's LO load: 50 fF a side (mixer switch gates and wire)",
        "Clp lop 0 50f",
        "Cln lon 0 50f",
    ]
    return "\n".join(lines) + "\n"


def tran_deck(header: str, netlist: str, band: int, tspc: bool, outdir: Path,
              points: list[float] | None = None) -> str:
    """The transient deck of one band: one run at each control voltage of
    `points` (VCTRL_POINTS when None), each started from the IC_KICK
    operating point and writing bBB_vI.dat in outdir (I the voltage's
    index) over 0..TSTOP."""
    deck = common_deck(header, netlist, band, tspc)
    deck += f".ic v(outp)={{vdd+{IC_KICK:g}}} v(outn)={{vdd-{IC_KICK:g}}}\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for i, vc in enumerate(VCTRL_POINTS if points is None else points):
        out = outdir / f"b{band:02d}_v{i}.dat"
        deck += (
            f"alter Vctl dc = {vc}\n"
            f"tran {TSTEP:g} {TSTOP:g}\n"
            "let vd = v(outp) - v(outn)\n"
            "let ivco = -i(Vvco)\n"
            "let ibuf = -i(Vbuf)\n"
            "let iref = i(Vmi)\n"
            "let ibias = -i(Vref)\n"
            f"wrdata {out} vd v(outp) v(outn) ivco ibuf v(dclk) v(lop) v(vctrl) iref ibias "
            + " ".join(c for c in PEAK_COLUMNS if c not in ("v(outp)", "v(outn)", "v(vctrl)")) + "\n"
            "destroy all\n"
        )
    deck += "quit\n.endc\n.end\n"
    return deck


def ac_deck(header: str, netlist: str, tspc: bool, outfile: Path) -> str:
    deck = common_deck(header, netlist, MID_BAND, tspc)
    # vctrl driven straight from the source for the input capacitance
    deck = deck.replace("R3 vcs vctrl 15k", "R3 vcs vctrl 1m").replace(
        "Vctl vcs 0 0.6", "Vctl vcs 0 dc 0.6 ac 1"
    ).replace("C3 vctrl 0 0.8p\n", "")
    deck += (
        ".control\n"
        "ac lin 1 1e6 1e6\n"
        "let cin = imag(-i(Vctl)) / (2*pi*1e6)\n"
        f"print cin > {outfile}\n"
        "quit\n.endc\n.end\n"
    )
    return deck


def run(deck_path: Path, workdir: Path) -> None:
    log = deck_path.with_suffix(".log")
    with open(log, "w") as fh:
        proc = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=workdir, stdout=fh,
            stderr=subprocess.STDOUT,
        )
    text = log.read_text(errors="replace")
    bad = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", text)
    if proc.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit code {proc.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path.name}: {why} (see {log})")


def load(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise RuntimeError(f"missing output {path}")
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise RuntimeError(f"garbled output {path}")
    return {n: data[:, k] for k, n in enumerate(names)}


def settling(w: dict[str, np.ndarray], what: str) -> tuple[float, float, float]:
    """(f, swing change, frequency change) of one run's waveforms (w from
    load: time and vd = v(outp) - v(outn)) over SETTLE..TSTOP: f (Hz) the
    least-squares slope of vd's rising zero crossings there; the swing
    change the second half's peak-to-peak over the first half's, less 1;
    the frequency change that of the last half of the edges against the
    first half (they share the middle edge), over f.

    Refuses (ValueError, naming `what`): a missing column, a record that
    ends before TSTOP, fewer than MIN_EDGES crossings in the window.
    """
    for name in ("time", "vd"):
        if name not in w:
            raise ValueError(f"{what}: no column {name}")
    t, vd = w["time"], w["vd"]
    if t.size < 2 or t[-1] < TSTOP * (1 - 1e-6):
        raise ValueError(f"{what}: the run ends before {TSTOP * 1e9:g} ns")
    edges = measure.window(measure.crossings(t, vd, 0.0, "rise"), SETTLE, TSTOP)
    if edges.size < MIN_EDGES:
        raise ValueError(f"{what}: no steady oscillation ({edges.size} edges)")
    half = 0.5 * (SETTLE + TSTOP)
    a1 = float(np.ptp(vd[(t >= SETTLE) & (t < half)]))
    a2 = float(np.ptp(vd[(t >= half) & (t <= TSTOP)]))
    n = edges.size
    f = measure.mean_frequency(edges)
    f1 = measure.mean_frequency(edges[: n // 2 + 1])
    f2 = measure.mean_frequency(edges[n // 2:])
    return f, (a2 / a1 - 1 if a1 > 0 else np.inf), (f2 - f1) / f


def steady_frequency(w: dict[str, np.ndarray], what: str) -> float:
    """The mean frequency (Hz) of settling(), once the run is steady.

    Refuses (ValueError, naming `what`) what settling() refuses, a swing
    under 0.2 V, a swing that changes by more than SWING_TOL between the
    window's halves (still growing, or a decaying ring), and a frequency
    that changes by more than F_TOL_PPM between them (not settled).
    """
    f, dswing, dfreq = settling(w, what)
    t, vd = w["time"], w["vd"]
    a2 = float(np.ptp(vd[(t >= 0.5 * (SETTLE + TSTOP)) & (t <= TSTOP)]))
    if a2 < 0.2 or abs(dswing) > SWING_TOL:
        raise ValueError(f"{what}: no steady oscillation (swing {a2:.3f} V, "
                         f"{100 * dswing:+.2f} % from the first half of the window)")
    if abs(dfreq) > F_TOL_PPM * 1e-6:
        raise ValueError(f"{what}: frequency not settled ({1e6 * dfreq:+.0f} ppm "
                         f"between the halves of the window, at {f / 1e9:.6f} GHz)")
    return f


def curve_at(volts, freqs, v: float) -> float:
    """The tuning curve's frequency at control voltage v: the polynomial
    through the points (volts, freqs), of degree len - 1 (the cubic through
    VCTRL_POINTS). Refuses (ValueError) fewer than 2 points, lengths that
    differ, voltages not strictly increasing, non-finite values, and a v
    outside the points' span."""
    x = np.asarray(volts, dtype=float)
    y = np.asarray(freqs, dtype=float)
    if x.ndim != 1 or x.size < 2 or x.shape != y.shape:
        raise ValueError(f"curve_at: {x.size} voltages and {y.size} frequencies")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.isfinite(v)):
        raise ValueError("curve_at: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("curve_at: the voltages do not increase")
    if not x[0] <= v <= x[-1]:
        raise ValueError(f"curve_at: {v} V lies outside {x[0]}..{x[-1]} V")
    total = 0.0
    for i in range(x.size):
        others = np.delete(x, i)
        total += y[i] * float(np.prod((v - others) / (x[i] - others)))
    return total


def voltage_for(volts, freqs, f: float) -> float:
    """The control voltage at which the curve of curve_at reaches frequency
    f, on a 1 mV grid over the points' span (linear between grid points).
    Refuses (ValueError) a curve that does not rise over the whole span and
    an f that it does not reach."""
    x = np.asarray(volts, dtype=float)
    grid = np.linspace(x[0], x[-1], int(round((x[-1] - x[0]) / 1e-3)) + 1)
    fg = np.array([curve_at(x, freqs, g) for g in grid])
    if np.any(np.diff(fg) <= 0):
        raise ValueError("voltage_for: the curve does not rise monotonically")
    if not fg[0] <= f <= fg[-1]:
        raise ValueError(f"voltage_for: {f / 1e9:.4f} GHz lies outside "
                         f"{fg[0] / 1e9:.4f}..{fg[-1] / 1e9:.4f} GHz")
    return float(np.interp(f, fg, grid))


def window_mean(t: np.ndarray, v: np.ndarray, edges: np.ndarray) -> float:
    """Time average of v(t) from the first to the last of `edges` (a whole
    number of cycles), by the trapezoidal rule on the samples between them."""
    if edges.size < 2:
        raise ValueError("window_mean: fewer than 2 edges")
    k = (t >= edges[0]) & (t <= edges[-1])
    tk, vk = t[k], v[k]
    if tk.size < 2:
        raise ValueError("window_mean: no samples between the edges")
    return float(np.trapezoid(vk, tk) / (tk[-1] - tk[0]))


def edges_20_80(t, v, vlo, vhi):
    """Mean 20-80 % rise and fall times of a clock over its record."""
    lo = vlo + 0.2 * (vhi - vlo)
    hi = vlo + 0.8 * (vhi - vlo)
    r_lo = measure.crossings(t, v, lo, "rise")
    r_hi = measure.crossings(t, v, hi, "rise")
    f_hi = measure.crossings(t, v, hi, "fall")
    f_lo = measure.crossings(t, v, lo, "fall")
    rise = [h - l for l in r_lo for h in r_hi[r_hi > l][:1]]
    fall = [l - h for h in f_hi for l in f_lo[f_lo > h][:1]]
    if len(rise) < 3 or len(fall) < 3:
        raise ValueError("divider clock: too few full edges")
    return float(np.mean(rise)), float(np.mean(fall))


def main() -> None:
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    outdir = Path(env("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(env("SIGNOFF_VDD"))
    outdir.mkdir(parents=True, exist_ok=True)
    for p in (header, netlist):
        if not Path(p).is_file():
            fail(f"{p} does not exist")
    tspc = has_tspc(Path(netlist))

    decks = []
    for b in BANDS:
        d = outdir / f"vco_tune_b{b:02d}.sp"
        d.write_text(tran_deck(header, netlist, b, tspc, outdir))
        decks.append(d)
    acd = outdir / "vco_cvctrl.sp"
    acout = outdir / "vco_cvctrl.txt"
    acd.write_text(ac_deck(header, netlist, tspc, acout))
    decks.append(acd)

    start = time.monotonic()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=JOBS)
    futures = [pool.submit(run, d, outdir) for d in decks]
    for fu in concurrent.futures.as_completed(futures):
        try:
            fu.result()
        except RuntimeError as exc:
            # stop at the first failed run: drop the decks not yet started
            pool.shutdown(wait=True, cancel_futures=True)
            fail(str(exc))
    pool.shutdown(wait=True)
    print(f"ngspice_s = {time.monotonic() - start:.0f}")

    freq = np.zeros((len(BANDS), len(VCTRL_POINTS)))
    vpp = np.zeros_like(freq)
    dswing = np.zeros_like(freq)
    dvctrl = np.zeros_like(freq)
    settle_swing = np.zeros_like(freq)
    settle_freq = np.zeros_like(freq)
    vpeak = 0.0
    # the tank's swing and the devices' peak voltages: the extremes over the
    # 64 points, each with where it was read (band, vctrl)
    swing_lo = {"dpk": (np.inf, None), "amp": (np.inf, None)}
    swing_hi = {"dpk": (-np.inf, None), "outp_max": (-np.inf, None), "outn_max": (-np.inf, None)}
    node_lo = {"outp_min": (np.inf, None), "outn_min": (np.inf, None)}
    peaks = {(g, q): (-np.inf, None) for g in PEAK_GROUPS for q in ("vgs", "vgd", "vds")}
    for b in BANDS:
        for i, vc in enumerate(VCTRL_POINTS):
            try:
                w = load(outdir / f"b{b:02d}_v{i}.dat")
                freq[b, i] = steady_frequency(w, f"band {b}, vctrl {vc} V")
                _, settle_swing[b, i], settle_freq[b, i] = settling(w, "")
                t = w["time"]
                keep = t >= SETTLE
                edges = measure.window(measure.crossings(t, w["vd"], 0.0, "rise"), SETTLE, TSTOP)
                dvctrl[b, i] = window_mean(t, w["v(vctrl)"], edges) - vc
                # over the window's whole cycles (first to last rising edge)
                where = (b, vc)
                sw = tank_swing(w, edges[0], edges[-1])
                for key in swing_lo:
                    if sw[key] < swing_lo[key][0]:
                        swing_lo[key] = (sw[key], where)
                for key in swing_hi:
                    if sw[key] > swing_hi[key][0]:
                        swing_hi[key] = (sw[key], where)
                for key in node_lo:
                    if sw[key] < node_lo[key][0]:
                        node_lo[key] = (sw[key], where)
                for (g, _), vals in peak_voltages(w, PEAK_DEVICES, edges[0], edges[-1]).items():
                    for q, v in zip(("vgs", "vgd", "vds"), vals):
                        if v > peaks[(g, q)][0]:
                            peaks[(g, q)] = (v, where)
            except (RuntimeError, ValueError, KeyError) as exc:
                fail(str(exc))
            vd = w["vd"]
            vpp[b, i] = vd[keep].max() - vd[keep].min()
            vpeak = max(vpeak, float(w["v(outp)"][keep].max()), float(w["v(outn)"][keep].max()))
            dk = w["v(dclk)"][keep]
            dswing[b, i] = float(np.percentile(dk, 95) - np.percentile(dk, 5))

    ilo, ihi = VCTRL_POINTS.index(V_LO), VCTRL_POINTS.index(V_HI)
    klo, khi = VCTRL_POINTS.index(K_LO), VCTRL_POINTS.index(K_HI)
    fmin_b, fmax_b = freq[:, ilo], freq[:, ihi]
    try:
        fmid_b = np.array([curve_at(VCTRL_POINTS, freq[b], V_MID) for b in BANDS])
        overlap = measure.band_overlap_pct(fmin_b, fmax_b, fmid_b)
        kv = [measure.kvco(freq[b, klo], freq[b, khi], K_LO, K_HI) for b in BANDS]
    except ValueError as exc:
        fail(str(exc))

    # currents and swing in the middle band: the mean of its two points at
    # the window's middle (K_LO, K_HI)
    ivco = ibuf = iref = ibias = 0.0
    for i in (klo, khi):
        w = load(outdir / f"b{MID_BAND:02d}_v{i}.dat")
        t = w["time"]
        ivco += 0.5 * measure.mean_power(t, w["ivco"], 1.0, SETTLE, TSTOP)
        ibuf += 0.5 * measure.mean_power(t, w["ibuf"], 1.0, SETTLE, TSTOP)
        iref += 0.5 * measure.mean_power(t, w["iref"], 1.0, SETTLE, TSTOP)
        ibias += 0.5 * measure.mean_power(t, w["ibias"], 1.0, SETTLE, TSTOP)
    if not (ivco > 0 and ibuf > 0 and iref > 0 and ibias > 0):
        fail("supply currents are not positive")
    swing_mid = 0.5 * (vpp[MID_BAND, klo] + vpp[MID_BAND, khi])

    # divider clock and LO output at the highest frequency
    w = load(outdir / f"b{BANDS[-1]:02d}_v{ihi}.dat")
    t = w["time"]
    keep = t >= SETTLE
    dclk = w["v(dclk)"]
    vhi = float(np.percentile(dclk[keep], 95))
    vlo = float(np.percentile(dclk[keep], 5))
    try:
        trise, tfall = edges_20_80(t[keep], dclk[keep], vlo, vhi)
    except ValueError as exc:
        fail(str(exc))
    lop = w["v(lop)"][keep]
    obuf_vpp = float(lop.max() - lop.min())

    # input capacitance at vctrl
    text = acout.read_text() if acout.is_file() else ""
    m = re.search(r"cin\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        fail("cvctrl: no result in the ac run")
    cin = float(m.group(1))

    # preset of the loop: band nearest 3.5875 GHz at mid-window, its vctrl
    best = int(np.argmin(np.abs(fmid_b - F_TARGET)))
    try:
        vc_target = voltage_for(VCTRL_POINTS, freq[best], F_TARGET)
    except ValueError as exc:
        fail(f"band {best}: {exc}")

    with open(outdir / "vco_tuning.csv", "w") as fh:
        fh.write(f"# vco_tb_tune, corner {corner}, vdd {vdd} V, schematic\n")
        fh.write("band,vctrl_v,freq_ghz,vdiff_pp_v\n")
        for b in BANDS:
            for i, vc in enumerate(VCTRL_POINTS):
                fh.write(f"{b},{vc:.3f},{freq[b, i]/1e9:.6f},{vpp[b, i]:.4f}\n")

    out = [
        ("fmin_ghz", fmin_b[0] / 1e9),
        ("fmax_ghz", fmax_b[-1] / 1e9),
        ("overlap_pct", overlap),
    ]
    out += [(f"kvco_b{b}_mhz_v", kv[b] / 1e6) for b in BANDS]
    out += [(f"fmid_b{b}_ghz", fmid_b[b] / 1e9) for b in BANDS]
    out += [
        ("kvco_min_mhz_v", min(kv) / 1e6),
        ("kvco_max_mhz_v", max(kv) / 1e6),
        ("ivco_ma", ivco * 1e3),
        ("ibuf_ma", ibuf * 1e3),
        ("iref_ua", iref * 1e6),
        ("ibias_ua", ibias * 1e6),
        ("pwr_mw", vdd * (ivco + ibuf + iref) * 1e3),
        ("swing_vpp", swing_mid),
        ("swing_min_vpp", vpp.min()),
        ("vpeak_v", vpeak),
        ("cvctrl_ff", cin * 1e15),
        ("divbuf_trise_ps", trise * 1e12),
        ("divbuf_tfall_ps", tfall * 1e12),
        ("divbuf_vhi_v", vhi),
        ("divbuf_vlo_v", vlo),
        ("divbuf_swing_min_v", dswing.min()),
        ("obuf_vpp", obuf_vpp),
        ("band_3p5875", best),
        ("vctrl_3p5875_v", vc_target),
        ("dvctrl_max_mv", dvctrl.max() * 1e3),
        ("dvctrl_min_mv", dvctrl.min() * 1e3),
        ("settle_swing_pct", 100 * np.abs(settle_swing).max()),
        ("settle_freq_ppm", 1e6 * np.abs(settle_freq).max()),
        ("div_load_tspc", 1 if tspc else 0),
    ]
    # the tank's swing and the peak voltages (datasheet figures; no row
    # judges them), each with where it was read
    where = {}
    for key, (v, at) in {**swing_lo, **node_lo}.items():
        name = {"dpk": "swing_dpk_min_v", "amp": "amp_min_v"}.get(key, f"{key}_v")
        out.append((name, v))
        where[name] = at
    for key, (v, at) in swing_hi.items():
        name = {"dpk": "swing_dpk_max_v"}.get(key, f"{key}_v")
        out.append((name, v))
        where[name] = at
    for (g, q), (v, at) in peaks.items():
        if g == "varactor" and q == "vds":
            continue  # source and drain on one net
        out.append((f"{g}_{q}_max_v", v))
        where[f"{g}_{q}_max_v"] = at
    out += [("lim_vgs_v", LIM_VGS), ("lim_bvds_v", LIM_BVDS), ("lim_vds_model_v", LIM_VDS_MODEL)]
    for name, val in out:
        if not np.isfinite(val):
            fail(f"{name} is not finite")
        at = where.get(name)
        note = f"   # band {at[0]}, vctrl {at[1]:.2f} V" if at else ""
        print(f"{name} = {val:.6g}{note}")
    print("# limits: SG13G2 Process Specification Rev. 1.2, section 2.1 NMOS: "
          "VGS <= 1,65 V @ 125 C (gate-source and gate-drain), BVDSSN013 >= 2.0 V (breakdown, "
          "A.f1); the kit's sg13_lv model library (PSP 103.6): maximum drain-source voltage 1.5 V")


if __name__ == "__main__":
    main()
