#!/usr/bin/env python3
"""saff bench (saff_tb_resolve): rafin_saff's sign, its resolution, and its
zero against the PFD's zero-charge point, in one set of decks.

Circuit (every run). The reference and the feedback come from two equal
drivers: PWL sources with 40 ps edges (0 to vdd) through 50 ohm. The
reference is high for 4 ns, the feedback for 2.5 ns (the divider's high
time), both at 125 MHz. Each net is loaded as in the loop (rafin_pll): the
reference by 15 fF of wire, rafin_pfd's ref input and rafin_saff's clk; the
feedback by 5 fF of wire, the PFD's fb input and the flop's d. q and qb
carry 5 fF each (the logic's input and its wire). The PFD's outputs carry
2 fF of wire each and, in the sign runs, 20 fF for the pump's steering
switch on each; in the pfd runs the real pump (rafin_cp at code 7, 200 uA,
fed by rafin_bias) with its output held at 0.6 V by a source through 1 ohm
(as in the pfd bench), so the pump's net charge per cycle is the integral
of that source's current. The flop, the PFD and the pump-and-bias have
separate supplies (each through 1 ohm of wiring), so the flop's power is
its own. The flop's trim is a static code, decoded as the logic decodes it
(rafin.sign.trim_nets) into its 11 nets sa0..sa4, sax, sb0..sb4, each from a
source at 0 or vdd through 500 ohm (a logic gate's output): code 32, the
balanced code (every net high), in every run but the trim's own. The flop is bistable at rest, so the sign runs' operating point holds
its idle state (.ic; the operating-point decks take it as a .nodeset; see
the SAFF failure notes); the pfd runs
start from an operating point solved once in three decks and checked to be
at rest (Bench.operating_point).

Offsets are measured at the pins: the feedback's vdd/2 crossing minus the
reference's (rafin.measure.crossings), negative when the feedback leads
(q = 1 expected). The sources' offset is the knob; the pin offset that each
run gives is what is reported.

Runs of one corner (no mismatch):
  sign runs (two edge pairs, 17 ns): the first pair (1 ns) decides the
    opposite of the second's sign (the feedback 100 ps early or late), the
    second (9 ns) is the test. Its decision is read from 1.5 ns after the
    later edge to 0.1 ns before the next edge (rafin.sign.decision): q and
    qb at their rails and held the whole cycle, or the bench fails (a stall
    or a late decision). A fresh decision must show: exactly one of the
    flop's two grants (its arbiter outputs xs.ga, xs.gb) rises after the
    second pair, and it is the one that q holds. A bisection's midpoint
    (never a bracket's end, the 1 and 5 ps runs or the mirror run) may fall
    within 0.016 ps of the tie, where the arbiter is metastable for longer:
    there a decision not held from 1.5 ns is read over the cycle's last
    LATE_WINDOW (1 ns, rafin.sign.late_decision; q must have moved to it
    and be held there, or the bench fails) and listed: late_decisions (their count, also 0), and of
    the slowest late_clk_q_ps, late_grant_ps and late_offset_ps (at ss_cold,
    2026-12-21 06:51 UTC, one midpoint at code 32 gave its grant 1289 ps
    and q's vdd/2 crossing 1480 ps after the later edge, q not at its rail
    by 1.5 ns, and the bench stopped there: see the failure note on the
    saff bench's near tie at ss_cold).
  - lead and lag by 5 ps: clk_q_ps, clk_qb_ps (later pin edge at vdd/2 to
    q or qb crossing vdd/2), grant_lead5_ps, grant_lag5_ps (the later pin
    edge to the grant's rise at vdd/2, the arbiter's own time), power_uw (the flop's mean supply power over
    the second cycle, 9 .. 17 ns, at 5 ps lead; rafin.measure.mean_power)
  - lead and lag by 1 ps: resolves_1ps (1 when both read right)
  - the flip point by bisection (rafin.sign.bisect_flip), from the bracket
    of the +-1 ps runs (or the 5 ps runs when those are no bracket), BISECT
    times: flip_ps is the bracket's middle (flip_lo_ps, flip_hi_ps its
    ends), resolve_ps the smallest |offset| read right both ways
    (rafin.sign.resolution), confirmed by one run at the mirror of the
    bracket's farther end; tie_grant_ps, the slower grant of the bracket's
    two runs (the nearest ties: the arbiter's metastable resolution)
  pfd runs (PFD_CYCLES cycles, the same offset in each): the pump's net
    charge over the last cycle at pin offsets near -4, 0, +4 ps; pfd_zero_ps
    is the zero of the least-squares line (rafin.sign.line_zero), with
    pfd_slope_fc_per_ps its slope.
  offset_ps = flip_ps - pfd_zero_ps: the flop's zero against the loop's,
    at trim code 32.
  trim runs: the flip point at codes TRIM_CODES (0 and 63, the trim's ends)
    by TRIM_BISECT bisections of a +-TRIM_BRACKET bracket about the flip
    point expected from TRIM_GUESS a code (widened up to TRIM_WIDEN times
    until its ends read 1 and 0): trim_flip0_ps, trim_flip63_ps; then
    across the carries of the 16-unit groups (TRIM_CARRIES: 15 to 16, on ya
    its 16-unit group and extra unit against its 8, 4, 2, 1 groups and
    extra unit; 47 to 48, on yb its 8, 4, 2, 1 groups against its 16), the
    flip point at codes 15, 16, 47 and 48 by
    TRIM_CARRY_BISECT bisections of a +-TRIM_CARRY_BRACKET bracket (each
    lower code aimed on the line through the measured flips at 32 and the
    end on its side, each upper code one step of that line below the lower
    code's measured flip; widened as above): trim_flip15_ps .. trim_flip48_ps,
    and trim_step_c15_ps, trim_step_c47_ps, the step across each carry
    (flip at the lower code minus flip at the upper, within 0.0625 ps: the
    middles of two 0.0625 ps brackets; zero or negative where the carry does not move
    the zero or moves it back); trim_step_ps, the least-squares slope of
    the flip point at the seven codes against the code, negated (positive:
    a higher code moves the zero earlier, the polarity that rafin_trim
    assumes; the bench fails on the other, or on a flip point that does not
    fall between two codes two or more apart, rafin.sign.trim_fit);
    trim_step_lo_ps and trim_step_hi_ps,
    the step over codes 0..32 and 32..63 (their difference is the step's
    bend); trim_range_up_ps (flip at code 0 minus flip at 32: how far the
    trim moves the zero later) and trim_range_down_ps (flip at 32 minus
    flip at 63: how far earlier). The trim cancels an offset_ps from
    -trim_range_up_ps to +trim_range_down_ps (the logic's effective zero is
    offset - (code - 32) x step).

Mismatch samples: with SIGNOFF_SAFF_SAMPLES = N (signoff sim ... saff
--corner tt --at saff_samples=N; no locked row names this bench, so no row
gives it samples), the bench runs N samples with seeds 1..N, each from the
corner's header turned to the kit's mismatch sections with .option seed=K
(what signoff writes for sample K of a row with samples), the trim at
code 32: the flip point
(SAMPLE_BISECT bisections of the +-1 ps bracket) and the PFD's zero (two
pfd runs, -3 and +3 ps, and up to PFD_WIDEN more, each twice as far out,
when the zero lies outside them) of each, and prints each sample's figures,
then offset_mean_ps, offset_sigma_ps (N - 1 in the denominator) and
offset_worst_ps. SIGNOFF_SAFF_FIRST = K (--at saff_first=K) starts at seed
K (seeds K..N), to finish a set whose run stopped.

Simulator: trapezoidal integration (as every deck of the project), time
step at most MAX_STEP = 5 ps: at tt, the two runs of the final flip
bracket rerun at 1 ps read the same (q = 1 at -0.002 ps, q = 0 at +0.013 ps,
against -0.0006 and +0.0146 ps at 5 ps) in 5 times the run time (46-47 s
against 8.8 s a run; the tt run of 2026-12-19 14:11 UTC, its sign runs 04
and 10 rerun by hand at 15:17 UTC, schematic). Prints saff_ngspice_s, the ngspice
run time of all the runs, and saff_runs. Exits non-zero when a simulation
fails or a figure cannot be measured.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rafin import measure, sign  # noqa: E402
from rafin.bench import env, fail, read_op_print, read_wrdata, run_ngspice  # noqa: E402

T_PER = 8e-9
T_EDGE = 40e-12
T_FIRST = 1e-9
REF_HIGH = 4e-9
FB_HIGH = 2.5e-9
OPPOSITE = 100e-12
BISECT = 7          # bisections of the +-1 ps bracket: 2 ps / 128 = 0.016 ps
SAMPLE_BISECT = 4   # in a mismatch sample: 2 ps / 16 = 0.125 ps (sigma to ~0.05 ps)
PFD_OFFSETS = (-4e-12, 0.0, 4e-12)
TRIM_MID = 32       # the trim's balanced code (offset binary)
TRIM_CODES = (0, 63)  # the trim's ends: with code 32 its step and range
TRIM_GUESS = 0.52e-12   # expected step (s a code): only aims each end's bracket
TRIM_BRACKET = 2e-12    # half-width of that bracket, widened up to TRIM_WIDEN times
TRIM_WIDEN = 3
TRIM_BISECT = 5     # bisections at each end: 4 ps / 32 = 0.125 ps
# the carries of the 16-unit groups: 15 to 16 (on ya, 16 + 1 units to
# 8 + 4 + 2 + 1 + 1) and 47 to 48 (on yb, 8 + 4 + 2 + 1 units to 16)
TRIM_CARRIES = (15, 47)
TRIM_CARRY_BRACKET = 1e-12  # half-width about the expected flip, widened as TRIM_BRACKET
TRIM_CARRY_BISECT = 5       # 2 ps / 32 = 0.0625 ps a flip, the step across a carry to 0.0625 ps
SAMPLE_PFD_OFFSETS = (-3e-12, 3e-12)
# rafin_saff at rest with q = 0 (fraction of vdd): edge catchers armed and
# idle, no request, no grant, the latch holding lb high
FLOP_IDLE = {"xa": 1, "xb": 1, "ya": 1, "yb": 1, "ua": 0, "ub": 0, "an": 1, "bn": 1,
             "ga": 0, "gb": 0, "la": 0, "lb": 1, "rst": 0}
CW_REF, CW_FB = "15f", "5f"   # rafin_pll's estimated wire loads
MAX_STEP = "5p"                # the transient's largest step (docstring)
PFD_WIDEN = 2       # extra pfd runs when the zero lies outside the first ones
# a bisection's midpoint may fall within 0.016 ps of the tie, where the
# arbiter takes longer than the logic's 1.5 ns to decide: such a run's
# decision is read over the cycle's last LATE_WINDOW (held there, or the
# bench fails) and printed as a late decision (see the docstring)
LATE_WINDOW = 1e-9
# the charge of cycle 3 is that of cycle 6 within 0.01 fC: -0.2037 against
# -0.2042 fC at tt and 0 ps (a six-cycle pfd run of this bench's deck,
# 2026-12-19 15:19 UTC, schematic)
PFD_CYCLES = 3
# ga, gb: the flop's two grants (rafin_saff's arbiter outputs); the last
# vector is v(up) in the sign runs
NAMES = ["ref", "fb", "q", "qb", "i_vdd", "v_vdds", "ga", "gb", "i_vout"]


def fmt(x):
    return f"{x:.6e}"


def pwl(edges, high, vdd):
    """A clock rising (0 to vdd, T_EDGE) at each of `edges` (start of the
    ramp), high for `high`; low before the first."""
    pts = [(0.0, 0.0)]
    for e in edges:
        pts += [(e, 0.0), (e + T_EDGE, vdd), (e + high, vdd), (e + high + T_EDGE, 0.0)]
    return " ".join(f"{fmt(t)} {v:.4f}" for t, v in pts)


def trim_lines(vdd, code):
    """The flop's 11 trim nets (sa0..sa4, sax, sb0..sb4) at `code`, decoded as
    the logic decodes it (rafin.sign.trim_nets): each net from a source at 0
    or vdd through 500 ohm (a logic gate's output, static here)."""
    try:
        levels = sign.trim_nets(code)
    except ValueError as error:
        raise ValueError(f"trim code {code!r}: {error}") from None
    out = [f"* the flop's trim at code {code} (offset binary, 32 = no trim), decoded"]
    for net in sign.TRIM_NETS:
        out += [f"Vt_{net} {net}s 0 {vdd * levels[net]:.4f}", f"Rt_{net} {net}s {net} 500"]
    return out


def deck(header, netlist, vdd, ref_edges, fb_edges, t_stop, data, with_pump, state=None, op_only=False,
         code=TRIM_MID):
    """One run's deck; `state` (node: volts) seeds the operating point in
    place of the flop's idle guess; op_only: the operating point alone,
    every node printed to `data`; `code` the flop's trim code."""
    pump = pump_lines(vdd)
    if state:
        guess = [".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(state.items()))]
    else:
        idle = " ".join(f"v(xs.{n})={v * vdd:.4f}" for n, v in FLOP_IDLE.items())
        # the sign runs hold the flop idle in their operating point (.ic):
        # its dynamic nodes ya, yb have no DC path while the inputs are low,
        # and a mismatch sample's operating point from a mere first guess
        # came out with a request pending on the reference's side (ya low,
        # ga high), so that the first edge pair was read as a lag (see the
        # failure note on the saff bench's pending request at rest)
        guess = [(".nodeset " if op_only else ".ic ") + idle]
    if op_only:
        analysis = ["op", f"print all > {data}"]
    else:
        analysis = [
            "* step at most MAX_STEP (see the bench's docstring)",
            f"tran 1p {fmt(t_stop)} 0 {MAX_STEP}",
            f"wrdata {data} v(ref) v(fb) v(q) v(qb) i(Vdd) v(vdds) v(xs.ga) v(xs.gb) "
            + ("i(Vout)" if with_pump else "v(up)"),
        ]
    return "\n".join([
        "* saff_tb_resolve: rafin_saff and the PFD on the same reference and feedback",
        f".include {header}",
        f".include {netlist}",
        "* supplies, each through 1 ohm of wiring (< 1 mV at these currents)",
        f"Vdd vdds 0 {vdd:.4f}",
        "Rdd vdds vdd 1",
        f"Vddp vddps 0 {vdd:.4f}",
        "Rddp vddps vddp 1",
        f"Vddc vddcs 0 {vdd:.4f}",
        "Rddc vddcs vddc 1",
        "* drivers: 40 ps edges through 50 ohm",
        f"Vrefs refs 0 PWL({pwl(ref_edges, REF_HIGH, vdd)})",
        "Rref refs ref 50",
        f"Vfbs fbs 0 PWL({pwl(fb_edges, FB_HIGH, vdd)})",
        "Rfb fbs fb 50",
        "* wire as in rafin_pll: reference 15 fF, feedback 5 fF",
        f"Cwref ref 0 {CW_REF}",
        f"Cwfb fb 0 {CW_FB}",
        "* the flop, its outputs loaded by the logic's input and wire",
        f"Xs ref fb {' '.join(sign.TRIM_NETS)} q qb vdd 0 rafin_saff",
        *trim_lines(vdd, code),
        "Cq q 0 5f",
        "Cqb qb 0 5f",
        "* the PFD; in the pfd runs the pump at code 7, out held at 0.6 V",
        "Xpfd ref fb up upb dn dnb vddp 0 rafin_pfd",
        "Cwup up 0 2f",
        "Cwupb upb 0 2f",
        "Cwdn dn 0 2f",
        "Cwdnb dnb 0 2f",
        *(pump if with_pump else [
            "* sign runs: the pump's four steering switches as their gate load (~20 fF each)",
            "Csw1 up 0 20f", "Csw2 upb 0 20f", "Csw3 dn 0 20f", "Csw4 dnb 0 20f"]),
        "* the flop (and the bias) are bistable at rest: the operating point starts",
        "* from a first guess (the flop idle with q = 0, or a solved operating point)",
        *guess,
        "* trapezoidal integration, as every deck of the project",
        ".options method=trap",
        ".control",
        *analysis,
        ".endc",
        ".end",
        "",
    ])


def pump_lines(vdd):
    return [
        "Xcp up upb dn dnb out ic0 ic1 ic2 ic3 icp_ref vddc 0 rafin_cp",
        "Xbias vddc vmid icp_ref ivco_ref vddc 0 rafin_bias",
        "* the VCO's tail input diode loads ivco_ref (as in the pfd bench)",
        "XMlv ivco_ref ivco_ref 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u",
        "Cvm vmid 0 10f",
        f"Vc0 ic0 0 {vdd:.4f}",
        f"Vc1 ic1 0 {vdd:.4f}",
        f"Vc2 ic2 0 {vdd:.4f}",
        "Vc3 ic3 0 0",
        "* 1 ohm between the held output and its source (the pfd bench's reason:",
        "* 'timestep too small' on the source branch at coincident edges)",
        "Vout outx 0 0.6",
        "Rout out outx 1",
    ]


def pump_deck(header, netlist, vdd, data):
    """The pump and the bias alone, up, dn, upb and dnb held at the PFD's
    rest by sources: their operating point, every node printed to `data`
    (the first guess of their nodes in the pfd runs' operating point)."""
    return "\n".join([
        "* saff_tb_resolve: the pump and the bias alone, the PFD's outputs at rest",
        f".include {header}",
        f".include {netlist}",
        f"Vddc vddcs 0 {vdd:.4f}",
        "Rddc vddcs vddc 1",
        "Vup up 0 0",
        f"Vupb upb 0 {vdd:.4f}",
        "Vdn dn 0 0",
        f"Vdnb dnb 0 {vdd:.4f}",
        *pump_lines(vdd),
        "* rshunt: 1 Tohm from every node to ground, a DC path for the bias's",
        "* internal nodes (as in the model bench's pump decks): with a pump whose",
        "* reference diode had twice its fingers, this deck met a singular",
        "* matrix at the bandgap's R2 at ss and ff_hot; 1 pA is 1e-7 of the",
        "* bias's 10 uA branches",
        ".options method=trap rshunt=1e12",
        ".control",
        "op",
        f"print all > {data}",
        ".endc",
        ".end",
        "",
    ])


class Bench:
    def __init__(self):
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.dir = Path(env("SIGNOFF_DIR"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.seconds = 0.0
        self.runs = 0
        self.shift = None   # pin offset minus source offset (s), from the first run
        self.state = None   # the pfd runs' operating point (operating_point)
        self.code = TRIM_MID  # the flop's trim code in every deck
        self.late = []        # late decisions: (run, code, pin offset, clk-q, grant), s

    def solve_op(self, name, text):
        """One operating-point deck run; returns its node voltages (node:
        volts) as `print all` wrote them."""
        data = self.dir / f"{name}.txt"
        self.seconds += run_ngspice(self.dir / f"{name}.spice", text.replace("@DATA@", data.name))
        self.runs += 1
        # the deck's node voltages, without the n.* names that `print all`
        # also lists
        return read_op_print(data, 20, skip_prefixes=("n.",))

    def operating_point(self):
        """The pfd runs' operating point at this corner without mismatch
        (node: volts), solved once: their decks hold the flop, the PFD, the
        pump and the bias, several of them bistable, and a mismatch sample
        solved from scratch stopped at a singular matrix (see the SAFF
        failure notes); each pfd run then starts Newton from it. It is
        solved in three decks: the flop and the PFD with the pump's gate
        load (the sign runs' deck, from the flop's idle guess), the pump and
        the bias alone with up, dn, upb, dnb held at the PFD's rest (both
        converge), then the whole deck from the two together. From the
        flop's idle guess alone the whole deck went to source stepping,
        which found the flop's output latch half-way (q = qb ~ vdd/2) at
        every corner and failed at ss_cold (SAFF failure notes), so the
        result must be a rest state (rafin.sign.at_rest) or the bench
        fails."""
        if self.state is None:
            ops = dict(ref_edges=[T_FIRST], fb_edges=[T_FIRST], t_stop=1e-9, data="@DATA@", op_only=True)
            guess = self.solve_op("flop_pfd_op", deck(self.header, self.netlist, self.vdd,
                                                      with_pump=False, **ops))
            guess.update(self.solve_op("pump_op", pump_deck(self.header, self.netlist, self.vdd, "@DATA@")))
            state = self.solve_op("pfd_op", deck(self.header, self.netlist, self.vdd, with_pump=True,
                                                 state=guess, **ops))
            try:
                sign.at_rest(state, self.vdd)
            except ValueError as error:
                fail(f"pfd_op: {error}")
            self.state = state
        return self.state

    def simulate(self, name, ref_edges, fb_edges, t_stop, with_pump=False):
        data = f"{name}.data"
        state = self.operating_point() if with_pump else None
        self.seconds += run_ngspice(self.dir / f"{name}.spice",
                                    deck(self.header, self.netlist, self.vdd, ref_edges, fb_edges, t_stop, data,
                                         with_pump, state, code=self.code))
        self.runs += 1
        t, w = read_wrdata(self.dir / data, len(NAMES))
        # wrdata's 11 digits print the sub-attosecond steps that ngspice takes
        # at a breakpoint as one time: keep the first sample of each time
        keep = np.concatenate(([True], np.diff(t) > 0))
        return t[keep], {n: v[keep] for n, v in zip(NAMES, w)}

    def pin_offset(self, t, w, k):
        """Pin offset (s) of edge pair k (0 first)."""
        r = measure.crossings(t, w["ref"], self.vdd / 2, "rise")
        f = measure.crossings(t, w["fb"], self.vdd / 2, "rise")
        if r.size <= k or f.size <= k:
            fail(f"edge pair {k}: {r.size} reference and {f.size} feedback edges")
        return f[k] - r[k], max(f[k], r[k])

    def sign_run(self, toff_src, late_ok=False):
        """Two edge pairs: the first opposite, the second at source offset
        toff_src. Returns (decision, pin offset, decision time, t, w).
        late_ok (a bisection's midpoint, LATE_OK): a second decision not
        held from 1.5 ns after the later edge is read over the cycle's last
        LATE_WINDOW instead, and the run is listed in self.late."""
        self.runs_name = f"sign{self.runs:02d}"
        first = OPPOSITE if toff_src < 0 else -OPPOSITE
        ref = [T_FIRST, T_FIRST + T_PER]
        fb = [T_FIRST + first, T_FIRST + T_PER + toff_src]
        t, w = self.simulate(self.runs_name, ref, fb, T_FIRST + 2 * T_PER)
        off, t_later = self.pin_offset(t, w, 1)
        t_end = T_FIRST + 2 * T_PER - 0.1e-9
        late = False
        try:
            first_d = sign.decision(t, w["q"], w["qb"], self.vdd, T_FIRST + 1.5e-9, T_FIRST + T_PER - 0.1e-9)
            if late_ok:
                d, late = sign.late_decision(t, w["q"], w["qb"], self.vdd, t_later + 1.5e-9, t_end,
                                             t_end - LATE_WINDOW)
            else:
                d = sign.decision(t, w["q"], w["qb"], self.vdd, t_later + 1.5e-9, t_end)
        except ValueError as error:
            fail(f"{self.runs_name} (source offset {toff_src * 1e12:.3f} ps): {error}")
        if first_d != (1 if first < 0 else 0):
            fail(f"{self.runs_name}: the first edge pair ({first * 1e12:.0f} ps) read {first_d}")
        # a fresh decision: exactly one grant rises after the second edge
        # pair, and it is the one that q holds (gb: the feedback won, q = 1)
        t_win = t_later - 0.2e-9
        rises = [measure.crossings(t, w[g], self.vdd / 2, "rise") for g in ("ga", "gb")]
        rises = [r[r > t_win] for r in rises]
        if (rises[0].size > 0) == (rises[1].size > 0):
            fail(f"{self.runs_name}: grants after the second edges: ga {rises[0].size}, gb {rises[1].size}")
        granted = 1 if rises[1].size > 0 else 0
        if granted != d:
            fail(f"{self.runs_name}: the arbiter granted {granted} but q holds {d}")
        t_grant = rises[granted][0]
        if d != first_d:
            out = w["q"] if d == 1 else w["qb"]
            try:
                t_dec = sign.decision_time(t, out, self.vdd / 2, t_win)
            except ValueError as error:
                fail(f"{self.runs_name}: {error}")
        elif late:
            fail(f"{self.runs_name}: q left its rail after 1.5 ns and came back to {d}")
        else:
            t_dec = float("nan")   # q did not move: no clk-to-q in this run
        self.grant_delay = t_grant - t_later
        if late:
            self.late.append((self.runs_name, self.code, off, t_dec - t_later, self.grant_delay))
        if self.shift is None:
            self.shift = off - toff_src
        return d, off, t_dec - t_later, t, w

    def source_for(self, pin_offset):
        return pin_offset - self.shift


def flip_point(b, bisections, results, five=None):
    """Bisection of the flip point; returns (a_pin, c_pin, tie) in s. With
    `five` (the two 5 ps runs' (d, off, grant) entries) they serve as the
    wider bracket; else the +-1 ps runs must be one, or the 5 ps runs are
    made."""
    seen = {}

    def read(toff_src, late_ok=False):
        """One sign run at a source offset, each offset run once; late_ok
        for a bisection's midpoints (the bracket's ends are read before)."""
        if toff_src not in seen:
            d, off, _, _, _ = b.sign_run(toff_src, late_ok)
            seen[toff_src] = (d, off, b.grant_delay)
        return seen[toff_src][0]

    if b.shift is None:
        # the first run sets the shift of source to pin offset (about
        # -0.5 ps: the reference's heavier wire load behind its 50 ohm)
        read(-1e-12)
    lo, hi = b.source_for(-1e-12), b.source_for(1e-12)
    d_m1, d_p1 = read(lo), read(hi)
    results["resolves_1ps"] = int(d_m1 == 1 and d_p1 == 0)
    if not (d_m1 == 1 and d_p1 == 0):
        # the +-1 ps runs are no bracket: start from the 5 ps runs
        lo, hi = b.source_for(-5e-12), b.source_for(5e-12)
        if five is not None:
            seen[lo], seen[hi] = five
    try:
        a, c = sign.bisect_flip(lambda x: read(x, late_ok=True), lo, hi, bisections)
    except ValueError as error:
        fail(f"bisection: {error}")
    return seen[a][1], seen[c][1], max(seen[a][2], seen[c][2])


def pfd_zero(b, offsets):
    """The PFD's zero-charge point (ps) and slope (fC/ps), with the charges.
    When the charges at `offsets` do not change sign (a mismatch sample's
    zero may lie outside them), up to PFD_WIDEN more runs go out on the side
    of the zero, each twice as far as the farthest so far."""
    offs, charges = [], []

    def run(target):
        k = len(offs)
        src = b.source_for(target)
        ref = [T_FIRST + j * T_PER for j in range(PFD_CYCLES)]
        fb = [x + src for x in ref]
        t, w = b.simulate(f"pfd{k}", ref, fb, T_FIRST + PFD_CYCLES * T_PER, with_pump=True)
        off, _ = b.pin_offset(t, w, PFD_CYCLES - 1)
        t0, t1 = T_FIRST + (PFD_CYCLES - 1) * T_PER, T_FIRST + PFD_CYCLES * T_PER
        inside = (t >= t0) & (t <= t1)
        if np.count_nonzero(inside) < 100:
            fail(f"pfd{k}: too few points in the last cycle")
        offs.append(off * 1e12)
        charges.append(np.trapezoid(w["i_vout"][inside], t[inside]) * 1e15)

    for target in offsets:
        run(target)
    for _ in range(PFD_WIDEN):
        if min(charges) < 0 < max(charges):
            break
        # the charge rises with the offset: all positive, the zero is below
        farthest = max(abs(x) for x in offsets) * 2 ** (len(offs) - len(offsets) + 1)
        run(-farthest if min(charges) > 0 else farthest)
    try:
        zero, slope = sign.line_zero(offs, charges)
    except ValueError as error:
        fail(f"pfd zero: {error} (offsets {offs} ps, charges {charges} fC)")
    return zero, slope, offs, charges


def flip_at_code(b, code, centre, half=TRIM_BRACKET, bisections=TRIM_BISECT):
    """The flip point (pin offset, s) at trim `code`: `bisections`
    bisections of a bracket of +-`half` about `centre` (a pin offset, s),
    the bracket doubled up to TRIM_WIDEN times until its ends read 1 and 0.
    Returns the bracket's middle; the decks go back to code TRIM_MID."""
    b.code = code
    seen = {}

    def read(toff_src, late_ok=False):
        if toff_src not in seen:
            d, off, _, _, _ = b.sign_run(toff_src, late_ok)
            seen[toff_src] = (d, off)
        return seen[toff_src][0]

    for _ in range(TRIM_WIDEN + 1):
        lo, hi = b.source_for(centre - half), b.source_for(centre + half)
        if read(lo) == 1 and read(hi) == 0:
            break
        half *= 2
    else:
        fail(f"code {code}: no bracket of the flip point within {half / 2 * 1e12:.0f} ps of "
             f"{centre * 1e12:.2f} ps")
    try:
        a, c = sign.bisect_flip(lambda x: read(x, late_ok=True), lo, hi, bisections)
    except ValueError as error:
        fail(f"code {code}: bisection: {error}")
    b.code = TRIM_MID
    return 0.5 * (seen[a][1] + seen[c][1])


def corner_run(b):
    """Every figure of one corner (no mismatch)."""
    d_lead5, off_lead5, tq_lead5, t, w = b.sign_run(-5e-12)
    grant_lead5 = b.grant_delay
    if d_lead5 != 1:
        fail(f"feedback leading by {off_lead5 * 1e12:.2f} ps reads q = 0")
    try:
        power = measure.mean_power(t, -w["i_vdd"], w["v_vdds"], T_FIRST + T_PER, T_FIRST + 2 * T_PER)
    except ValueError as error:
        fail(f"power: {error}")
    d_lag5, off_lag5, tq_lag5, _, _ = b.sign_run(b.source_for(5e-12))
    grant_lag5 = b.grant_delay
    if d_lag5 != 0:
        fail(f"feedback lagging by {off_lag5 * 1e12:.2f} ps reads q = 1")

    results = {}
    a_pin, c_pin, tie = flip_point(b, BISECT, results,
                                   five=((d_lead5, off_lead5, grant_lead5), (d_lag5, off_lag5, grant_lag5)))
    flip = 0.5 * (a_pin + c_pin)
    try:
        resolve = sign.resolution(a_pin, c_pin)
    except ValueError as error:
        fail(f"resolution: {error}")
    # mirror of the farther end: lead by resolve must read 1, lag by it 0
    if abs(a_pin) >= abs(c_pin):
        d_conf, off_conf, _, _, _ = b.sign_run(b.source_for(-a_pin))
        ok = d_conf == 0
    else:
        d_conf, off_conf, _, _, _ = b.sign_run(b.source_for(-c_pin))
        ok = d_conf == 1
    if not ok:
        fail(f"the mirror run at {off_conf * 1e12:.3f} ps reads {d_conf}: not monotonic")

    zero, slope, offs, charges = pfd_zero(b, PFD_OFFSETS)
    # the trim: the flip point at its two ends, with code TRIM_MID's
    flips = {TRIM_MID: flip}
    for code in TRIM_CODES:
        flips[code] = flip_at_code(b, code, flip + (TRIM_MID - code) * TRIM_GUESS)
    # each carry: its lower code aimed on the line between the measured
    # flips on its side of TRIM_MID, its upper code one step of that line
    # below the lower code's measured flip
    for low in TRIM_CARRIES:
        end = min(TRIM_CODES) if low < TRIM_MID else max(TRIM_CODES)
        per_code = (flips[end] - flips[TRIM_MID]) / (end - TRIM_MID)
        flips[low] = flip_at_code(b, low, flips[TRIM_MID] + (low - TRIM_MID) * per_code,
                                  TRIM_CARRY_BRACKET, TRIM_CARRY_BISECT)
        flips[low + 1] = flip_at_code(b, low + 1, flips[low] + per_code, TRIM_CARRY_BRACKET, TRIM_CARRY_BISECT)
    try:
        trim = sign.trim_fit({c: f * 1e12 for c, f in flips.items()}, TRIM_MID)
    except ValueError as error:
        fail(f"trim: {error}")
    print(f"resolve_ps = {resolve * 1e12:.4f}")
    print(f"resolves_1ps = {results['resolves_1ps']}")
    print(f"flip_ps = {flip * 1e12:.4f}")
    print(f"flip_lo_ps = {a_pin * 1e12:.4f}")
    print(f"flip_hi_ps = {c_pin * 1e12:.4f}")
    print(f"pfd_zero_ps = {zero:.4f}")
    print(f"offset_ps = {flip * 1e12 - zero:.4f}")
    print(f"pfd_slope_fc_per_ps = {slope:.4f}")
    for k, (o, q) in enumerate(zip(offs, charges)):
        print(f"pfd_offset{k}_ps = {o:.4f}")
        print(f"pfd_charge{k}_fc = {q:.4f}")
    for code in sorted(c for c in flips if c != TRIM_MID):
        print(f"trim_flip{code}_ps = {flips[code] * 1e12:.4f}")
    print(f"trim_step_ps = {trim['step']:.4f}")
    for low in TRIM_CARRIES:
        print(f"trim_step_c{low}_ps = {trim['carries'][low]:.4f}")
    print(f"trim_step_lo_ps = {trim['step_lo']:.4f}")
    print(f"trim_step_hi_ps = {trim['step_hi']:.4f}")
    print(f"trim_range_up_ps = {trim['up']:.3f}")
    print(f"trim_range_down_ps = {trim['down']:.3f}")
    print(f"tie_grant_ps = {tie * 1e12:.1f}")
    print(f"clk_q_ps = {tq_lead5 * 1e12:.1f}")
    print(f"clk_qb_ps = {tq_lag5 * 1e12:.1f}")
    print(f"grant_lead5_ps = {grant_lead5 * 1e12:.1f}")
    print(f"grant_lag5_ps = {grant_lag5 * 1e12:.1f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print_late(b)


def print_late(b):
    """The late decisions (LATE_WINDOW): their count, and of the slowest its
    clk-q (the later pin edge to q or qb at vdd/2), grant and pin offset."""
    print(f"late_decisions = {len(b.late)}")
    for name, code, off, tq, grant in b.late:
        print(f"# late decision: {name}, trim code {code}, at {off * 1e12:+.4f} ps: "
              f"clk-q {tq * 1e12:.0f} ps, grant {grant * 1e12:.0f} ps")
    if b.late:
        name, code, off, tq, grant = max(b.late, key=lambda x: x[3])
        print(f"late_clk_q_ps = {tq * 1e12:.1f}")
        print(f"late_grant_ps = {grant * 1e12:.1f}")
        print(f"late_offset_ps = {off * 1e12:.4f}")


def sample_header(text, seed):
    """The corner's header with the kit's mismatch sections and `seed`: what
    signoff writes for sample `seed` of a row that has samples (each
    `.lib FILE SECTION` of MOS, resistor, capacitor and HBT models takes
    SECTION_mismatch; `.option seed=` takes the seed)."""
    out, swapped = [], 0
    for line in text.splitlines():
        parts = line.split()
        if (len(parts) == 3 and parts[0].lower() == ".lib"
                and any(k in parts[1] for k in ("cornerMOS", "cornerRES", "cornerCAP", "cornerHBT"))
                and not parts[2].endswith("_mismatch")):
            line = f"{parts[0]} {parts[1]} {parts[2]}_mismatch"
            swapped += 1
        elif parts and parts[0].lower() == ".option" and any(p.startswith("seed=") for p in parts):
            line = " ".join(f"seed={seed}" if p.startswith("seed=") else p for p in parts)
        out.append(line)
    if swapped == 0 or not any(f"seed={seed}" in x for x in out):
        fail("the corner's header has no model sections or seed option to turn into a sample")
    return "\n".join(out) + "\n"


def sample_runs(b, count):
    """`count` mismatch samples (seeds 1..count): the flop's flip point and
    the PFD's zero in each, their difference's mean and sigma."""
    base_dir, base_header = b.dir, Path(b.header).read_text()
    b.operating_point()   # without mismatch: every sample's first guess
    offsets = []
    first = os.environ.get("SIGNOFF_SAFF_FIRST", "1")
    try:
        first = int(float(first))
    except ValueError:
        fail(f"SIGNOFF_SAFF_FIRST={first!r} is not a seed")
    for seed in range(first, count + 1):
        b.dir = base_dir / f"sample_{seed:02d}"
        b.dir.mkdir(parents=True, exist_ok=True)
        header = b.dir / "header_sample.spice"
        header.write_text(sample_header(base_header, seed))
        b.header = str(header)
        # b.shift stays that of the first sample: it only aims the +-1 ps
        # runs; every figure is the pin offset measured in its own run
        results = {}
        a_pin, c_pin, _ = flip_point(b, SAMPLE_BISECT, results)
        flip = 0.5 * (a_pin + c_pin) * 1e12
        zero, _, _, _ = pfd_zero(b, SAMPLE_PFD_OFFSETS)
        offsets.append(flip - zero)
        print(f"sample{seed:02d}_flip_ps = {flip:.3f}")
        print(f"sample{seed:02d}_pfd_zero_ps = {zero:.3f}")
        print(f"sample{seed:02d}_offset_ps = {flip - zero:.3f}")
        print(f"sample{seed:02d}_resolves_1ps = {results['resolves_1ps']}", flush=True)
    offsets = np.array(offsets)
    print(f"samples = {offsets.size}")
    print(f"offset_mean_ps = {offsets.mean():.4f}")
    print(f"offset_sigma_ps = {offsets.std(ddof=1):.4f}")
    print(f"offset_worst_ps = {offsets[np.argmax(np.abs(offsets))]:.4f}")
    print_late(b)


def main():
    b = Bench()
    count = os.environ.get("SIGNOFF_SAFF_SAMPLES", "")
    if count:
        try:
            count = int(float(count))
        except ValueError:
            fail(f"SIGNOFF_SAFF_SAMPLES={count!r} is not a count")
        if count < 2:
            fail("a sigma needs at least 2 samples")
        sample_runs(b, count)
    else:
        corner_run(b)
    print(f"saff_runs = {b.runs}")
    print(f"saff_ngspice_s = {b.seconds:.1f}")


if __name__ == "__main__":
    main()
