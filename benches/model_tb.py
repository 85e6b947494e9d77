#!/usr/bin/env python3
"""model bench: every block measured at the corner, then Rafin's phase-domain
model (rafin.model) built from those figures and run.

Measurements (all transistor-level, schematic, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; ngspice, trapezoidal integration as every deck of the
project; .noise with the default Sparse solver, never KLU):
  filter    each of rafin_lf's resistors and capacitors alone in an AC run
            (100 kHz) at the corner, plus the plain wire capacitors of
            rafin_lf and rafin_pll on its nodes: R1, C1, C2, R3, C3
  vco       every band's tuning curve: one transient a band with vctrl
            stepped through VCTRL_POINTS from a 100 ohm source (the
            frequency settles within 0.5 ns of a step), the VCO loaded as in
            the vco bench (divider buffer and its TSPC cell, output buffer
            with 50 fF); Kvco of each band at 0.6 V (0.55..0.65 V)
            vctrl's input capacitance (AC at the operating point, band 8,
            0.6 V: the vco bench's deck), added to C3
            (the tail's reference from rafin_bias's ivco_ref, as in the vco
            bench and the loop)
            pushing: df/dItail (+-5 uA about that reference) and df/dVdd
            (the core's supply +-2 %), in the noise band, each level held
            8 ns and read over its last 2 ns (the reads 0.5-1.6 and 5-6 ns
            after the step are printed beside, for the settling)
            impulse sensitivity: N_KICK kicks of 3 fC on outp in one
            transient, at phases k / N_KICK of the cycle, each 1.5 ns or more
            after the previous one (the amplitude settles in about 1 ns);
            every kick's phase step from one fit of all the zero crossings
            (a slow drift plus a step a kick, see isf_parse); a kick of
            twice the charge checks that the shift doubles (printed;
            ISF_LIN_KICKS)
            noise: .noise of the short-circuit current into outp with both
            tank nodes held at their values at N_PHASE phases of one cycle,
            and of the sum of the currents into outp and outn (the two
            nodes' common noise, the tail's: model.vco_phase_noise)
  coil      rafin_coil alone, AC at 100 MHz: its differential inductance,
            which sets each tank node's capacitance and qmax
  pfd/pump  the PFD driving the pump (fed by rafin_bias) into 0.6 V: net
            charge per cycle at edge offsets of +-5 ps in alternate cycles,
            so the gain Ieff = dQ/dt (A) as measured, and the reset pulse
            width at zero offset; measured at every code of the register
            table (codes 6 and 5 after reset); the other codes, which no row's
            figure uses, scaled from it by the legs' design ratio (see
            the note on the pump's codes below)
            .noise of the pump's output current with both switches on, its
            PMOS gate held at the value that its amplifier trims in the idle
            state (the amplifier's own noise is left out), at the codes of
            the register table (the jitter's only codes);
            duty cycle = reset pulse width / reference period
  bias      .noise of the VCO reference current (ivco_ref held at the
            VCO's diode voltage); the pump and bias decks load ivco_ref with
            rafin_vco's own tail diode, read from the netlist (4u/0.5u)
  filter    .noise at vctrl of the filter alone (the pump's output seen as
            an open circuit)
  dtc       the delay of the codes that the converged gain sets at the
            corner (one VCO period at 3.55 GHz about the mid code C0 = 128,
            where the logic centres the code, sized from the dtc bench's
            first run: dtc_window, dtc_codes_needed), with the dtc bench's own decks
            and procedure (benches/dtc_tb_inl.py, measure_codes: driver,
            arbiter flop and PFD loads): in each segment of DTC_SEGMENT
            codes between the carries of bits 4 to 7, its first, middle and
            last code, the codes between from the parabola through those
            three (dtc_fill; see DTC_SEGMENT); the INL about the best line
            over the 282 ps about C0 (rafin.measure.inl_centred)
  time noise  of the DTC (at the mid code C0) and of the
            PFD (up and dn paths) by .noise at their switching points
            (frozen_edge_noise: a transient gives each stage's crossing, a
            .noise deck holds every gate node there and reads each stage's
            current noise; the ramp model turns it into time noise)
  divider   a short run of the mmd ratio bench (its deck and checks, the
            N = 28.7 pattern's first four intervals, which hold every
            carry history, see MMD_SEQUENCE; divider_at_corner): whether it
            divides at the corner, and its output edge by carry history
            (the ratio-dependent edge that frac_spur takes)
  flop      its zero against the PFD-and-pump zero (flop_offset: the saff
            bench's flip point to the cell of its bisection to 0.125 ps,
            found by a walk from the cell 0..+0.125 ps, and its PFD's zero;
            the sign runs end once their decision is read, SAFF_SIGN_HOLD,
            and the run that sets the source-to-pin shift once its second
            pair's pin edges are past, SAFF_SHIFT_TAIL)
  not measured here: the flop's trim step (the saff bench's at this
            corner, SAFF_TRIM_STEP_S, typed in with its run), the flop's
            offset over mismatch (sigma 3.55 ps at tt from the saff bench,
            2026-12-21, SAFF_SIGMA_S), the
            DTC's mismatch (the 16 samples at tt about C0, from
            tests/cases/dtc_inl_samples_tt.csv), the supply's noise
            (the pushing gain is printed, no supply noise is given)

Model (rafin.model), every figure printed as model.<name> by signoff:
  bw_min_mhz, bw_max_mhz, pm_min_deg   every band at its Kvco at 0.6 V with
            the pump code of the register table, N = 29; the table is the
            register block's reset value read through the logic's register
            port (rafin.logic_run.read_icp_table)
  frac_spur_dbc   worst over N = 28.4..29.6: steps of 0.02 and, about each
            p/q (q = 1..4), the N whose q-th line walks 20 kHz-20 MHz
            through the closed loop's band and peak (spur_points; the
            spacing against |H| is printed); the DTC's delays just measured
            with the integer code that the logic sets (C0 + floor(K (r -
            1/2)), rafin.model.dtc_codes), the divider's edge
            by carry history at the corner, and the gain that the LMS
            (rafin.model.lms_run: rafin_lms, rafin_trim and rafin_accum
            tick by tick, with the flop's measured offset and its trim)
            converges to from +30 % and -30 %, run at every N of the sweep
            within 2 MHz of an integer (with the near-integer calibration
            rule where NEAR: rafin.model.lms_cal_run) and at the worst
            other N of a first pass (lms_spur). Beside it:
            frac_spur_inl_worst_dbc (the worst mismatch sample's INL) and
            frac_spur_3sigma_dbc (the offset 3 sigma away, both signs), at
            the same points. Not printed when the divider does not divide
            at the corner. Also printed (comment lines and
            model_lms_convergence.csv): the LMS's time to within 2 % and
            0.5 % of Tvco / LSB at offsets of 20 kHz-20 MHz from N = 29.
  lms_error_pct   the LMS logic (rtl/, Icarus under cocotb: rafin.logic_run.
            run_lms) against the plant built from these measurements (the
            flop's measured offset in it), worst of a +30 % and a -30 %
            start, against its final value; lms_opt_error_pct the same
            runs' final gain against the optimum Tvco / LSB; the event
            model's (rafin.model.lms_run, the register block's reset gears,
            the measured offset and the trim) as lms_event_error_pct and
            lms_event_opt_error_pct
  lock_time_us    reset to the lock flag, the logic against the plant
            (rafin.logic_run.run_lock); not printed when the divider does
            not divide at the corner
The logic is part of the bench: where it cannot be built or run, or sets
no lock flag, the bench fails (no constant table and no event model stands
in for it).
  rj_frac_ps, rj_int_ps   random jitter estimates, 10 kHz-30 MHz; the
            noise sources summed by rafin.model.phase_noise_sum; rj_frac
            adds the DTC's residual (the spur lines of its edge errors at
            each N that fall in the band, model.spur_jitter_rms)
The reference's phase noise is an assumption stated below (REF_L_*).
Files: model_vco_tuning.csv (every band's curve), model_noise.csv (the
phase noise by source at the jitter's worst N, for benches/model_plot.py),
model_plant.json (the plant's parameters that the logic ran against),
model_params.npz (every measured figure the model used).

Run time: ngspice_s (the ngspice runs' wall-clock seconds, one at a time)
and run_s (the whole bench), with the ngspice seconds of each part and the
logic's seconds printed before them. The logic's runs (Icarus, no ngspice)
run one after the other as soon as the plant's parameters are measured,
never beside an ngspice run: a bench takes one core (see LogicRun).

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP. Exits non-zero when an ngspice run
fails or a figure cannot be measured. Where the divider does not divide at
the corner the loop does not run: the bench leaves out the figures of a
running loop (lock_time_us, lms_error_pct, lms_opt_error_pct, the
frac_spur figures, rj_frac_ps, rj_int_ps), so their rows read "not
measured" and fail, says why in a FAILED comment line, and prints the
blocks' figures and the small-signal loop's (bw_min, bw_max, pm_min).
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rafin import measure, model, sign  # noqa: E402
from rafin.bench import cells_for_run, env, fail, read_op_print, run_ngspice  # noqa: E402
from rafin.plant import PlantParams  # noqa: E402
from rafin import logic_run  # noqa: E402
import vco_tb_tune  # noqa: E402
import dtc_tb_inl  # noqa: E402

FREF = 125e6
N_MID = 29.0
BANDS = list(range(16))

# ---- VCO tuning: one transient a band; the first point 2.5 ns (the
# oscillation starts from 0.1 V on the tank and its amplitude settles), then
# 1.6 ns a point; the frequency is the mean over the last 1.1 ns of each
# point (the frequency settles to 0.1 MHz within 0.5 ns of a step, tt, band
# 8). The frequency at 0.6 V is the middle of the 0.55 and 0.65 V points.
# Points: the window's ends, the two of Kvco, and 0.45 V for the curve's
# bend below the middle. 0.75 V is left out (a point costs 1.6 ns of 16
# transients): on this bench's run with it (tt, schematic, 2026-12-19 20:42
# UTC) the chord from 0.65 to 0.9 V missed it by 0.9 MHz at most (band 0;
# 0.1 MHz at most from band 8 up), where the chord from 0.3 to 0.55 V missed
# the 0.45 V point by 2.3-3.5 MHz; the plant that the logic locks takes the
# curve between the points as straight lines.
VCTRL_POINTS = [0.3, 0.45, 0.55, 0.65, 0.9]
T_FIRST = 2.5e-9
T_POINT = 1.6e-9
T_MEAS = 1.1e-9
# 4 ps steps: trapezoidal integration runs the oscillator slow by
# (w h)^2 / 12 = 0.07 % (2.4 MHz), which cancels in Kvco to 0.2 %; 2 ps
# steps take twice the time (band 8, tt: Kvco 157.5 MHz/V at 2 ps).
TUNE_STEP = 4e-12
K_LO, K_HI = 0.55, 0.65
# ---- impulse sensitivity: kicks every T_GAP from T_ISF0; each kick's phase
# step from one fit of every zero crossing after ISF_FIT0 (see isf_parse),
# leaving out ISF_EXCL after each kick (the amplitude's time constant is
# about 0.8 ns; the phase settles within 1.2 ns, tt)
N_KICK = 20
T_GAP = 2.5e-9
T_ISF0 = 4.0e-9
ISF_FIT0 = 2.5e-9
ISF_EXCL = 1.5e-9
KICK_W = 6e-12  # triangular kick, 6 ps at its base
KICK_Q = 3e-15  # 3 fC: about 1 % of qmax (1 pF x 0.3 V)
# One kick of twice the charge after the N_KICK (at phase 0.5 / N_KICK, by
# the zero crossing, where |h| peaks: 1.00 of its peak at x = 0.035, tt)
# checks that the phase step doubles; four (phases 0.025, 0.275, 0.525,
# 0.775) took 10 of the record's 64 ns and gave no figure but the printed
# check. Model bench, schematic, four kicks (2026-12-21, tt 06:24-06:32,
# ss 06:24-06:32 UTC) against one (tt 06:49-06:57, ss 06:49-06:57 UTC):
# gamma_rms 0.407456 / 0.407377 (tt), 0.407567 / 0.407183 (ss); the
# free-running L(f) at 0.1, 1, 10 MHz -94.78 / -94.76, -115.89 / -115.88,
# -136.29 / -136.29 dBc/Hz (tt), -95.23 / -95.28, -115.23 / -115.25,
# -135.51 / -135.53 (ss); rj_frac 0.585994 / 0.586006 and rj_int 0.45735 /
# 0.457367 ps (tt), 0.54469 / 0.544588 and 0.449312 / 0.449182 (ss);
# frac_spur_inl_worst at ss -6.81496 / -6.79342 dBc (the event-model LMS's
# dither is scaled by the random jitter, so its gain at the worst sample's
# N moves with rj); every other printed figure the same to its digits. The
# ISF part 44.0 / 37.8 s (tt), 48.9 / 35.5 s (ss) on a machine at load
# 9-11; 65.3k / 57.7k Newton iterations (tt, the two decks rerun side by
# side with rusage, 07:08 UTC). Why the ISF moved: the drift fit (knots
# every 5 ns over the record, isf_parse) sits on a record 7.5 ns shorter;
# the same four-kick record refitted with knots every 4, 4.5, 5.5 and
# 6.25 ns reads L(0.1 MHz) -94.67 to -94.84 dBc/Hz and gamma_rms 0.40697
# to 0.40754 (tt), -95.02 to -95.40 and 0.40653 to 0.40910 (ss): the fit's
# own resolution, which the change stays within.
ISF_LIN_KICKS = 1
# 3 ps steps: with 4 ps (tt, schematic, 2026-12-19 20:58 UTC, against 3 ps
# at 20:42) the free-running VCO's L(f) moved by 3.4 dB at 100 kHz, 1.8 dB
# at 1 MHz and 1.0 dB at 10 MHz (the ISF's mean, which upconverts the
# flicker noise, is a small difference of large parts), rj_frac by 3 %
ISF_STEP = 3e-12
# 12 phases of the cycle for the .noise runs: against 24 (tt, schematic,
# 2026-12-19 20:42 UTC) the free-running VCO's L(f) reads within 0.05 dB at
# 100 kHz, 1 MHz and 10 MHz, either half of the 24 phases.
N_PHASE = 12
NOISE_GRID = "dec 4 1k 10g"
# ---- PFD and pump
# Reference cycles of CP_PERIOD (the loop's 8 ns only adds idle time: the
# charge of a cycle is made within its first 0.5 ns, and alternate offsets
# of +-5 ps leave the pump's dummy node where it was); the first cycle
# starts from the operating point, the second (zero offset) gives the
# charge at zero offset and the reset pulse width, the pairs the gain
CP_OFFSETS = [0.0, 0.0, 5e-12, -5e-12, 5e-12, -5e-12]  # fb edge minus ref edge, per cycle
CP_PERIOD = 3e-9
CP_HIGH = 1.5e-9
# 2 ps steps, as pfd_tb_deadzone: the charge of a cycle moves with the step
# (code 7, tt: 224 uA at 5 ps, 194 uA at 20 ps; see the failure note on the
# pump's charge and the time step)
CP_STEP = 2e-12
# rafin_pfd at rest (ref and fb low, both flops armed, no reset), as shares
# of vdd: the operating point's first guess (cp_gain_deck)
PFD_REST = {"xpfd.xu": 1, "xpfd.xd": 1, "xpfd.yu": 1, "xpfd.yd": 1, "xpfd.yut": 1, "xpfd.ydt": 1,
            "xpfd.yub": 0, "xpfd.ydb": 0, "xpfd.rn": 0, "xpfd.rnb": 1, "xpfd.rst": 0,
            "up": 0, "upb": 1, "dn": 0, "dnb": 1}
# a pump run whose two +-5 ps pairs differ by more than this share, or
# whose PFD is not at rest at the start (up or dn above a tenth of vdd),
# fails: the pump was not at rest (its trim settles in microseconds)
CP_PAIR_TOL = 0.02
VOUT_CP = 0.6
# The pump's codes measured: those of the register table only (codes 6 in
# bands 0-7 and 5 in bands 8-15 after reset), the only codes that a row's figure uses. The
# plant's other codes (which neither the logic's lock nor its LMS sets with
# that table) and the "codes nearest 2 MHz" note take the nearest measured
# code's gain scaled by the legs' design ratio (1 + code). On this bench's
# run that measured codes 0, 1, 2, 4, 7, 8 and 15 (tt, schematic,
# 2026-12-19 20:42 UTC: 30.7, 59.3, 87.4, 142.5, 224.5, 251.4, 441.5 uA),
# the ratio from code 7 reads codes 0, 1 and 2 8.6, 5.4 and 3.7 % low and
# codes 4, 8 and 15 within 1.7 %; those seven transients took 194 s of the
# bench's 880 s.
# ---- reference: an assumption of a typical 125 MHz crystal oscillator:
# white floor -150 dBc/Hz (the measured floor of the 106.25 MHz reference of
# "Digital Enhancement Techniques for Fractional-N Frequency Synthesizers",
# section 5.5, -150 dBc/Hz with 0.36 ps rms over 10 kHz-40 MHz) and a
# flicker-phase rise of 10 dB a decade below 100 kHz (-140 dBc/Hz at 10 kHz)
REF_L_FLOOR = -150.0
REF_L_CORNER_HZ = 100e3
# ---- DTC and PFD time noise: by .noise at their switching points
# (frozen_edge_noise: each stage's node held at its crossing of vdd/2 in a
# transient, the ramp model of the crossing's time); the nodes held: the
# chain's inputs, its stages' outputs and every gate between (not the
# inner nodes of a series stack, which the operating point solves). Until
# this bench measured them they were typed in as 200 fs (DTC) and 100 fs
# (PFD) rms a reference edge.
DTC_HELD = ["div", "xdut.x1", "xdut.a", "xdut.x3", "out"]
PFD_HELD = ["ref", "fb", "xpfd.xu", "xpfd.yu", "xpfd.yut", "xpfd.yub", "up", "upb", "xpfd.xd", "xpfd.yd",
            "xpfd.ydt", "xpfd.ydb", "dn", "dnb", "xpfd.rn", "xpfd.rnb", "xpfd.rst"]
# ---- the divider at the corner: the mmd ratio bench's run with its
# sequence cut to the start of the N = 28.7 pattern as the logic's
# accumulator gives it (28, 29, 29, 28, ...), as far as the first edge of
# the last carry history: the interval before the first write is 28 (the
# power-up's ratio), so the writes 29, 29, 28 give the intervals 28, 29, 29,
# 28, the pattern's first four, and their edges every carry history (28 or
# 29 before an edge, 28 or 29 after it: (28, 28) at the first write's tick,
# then (28, 29), (29, 29), (29, 28)); the run ends 0.3 ns after the last
# interval's edge. The pattern's first 12 writes (28, 29, 29, 28, 29, 29,
# 29, 28, 29, 29, 28, 29: 13 intervals, 122.9 ns at ss) read each history's
# edge within 0.003 ps of its first at every corner (CI run CI11,
# 2026-12-20, model bench, schematic): the edges after the first of each
# history added time and no figure. The divider's contract over every
# change of 28, 29 and 30 and the whole pattern is the mmd ratio bench's
# (its 25 writes at every corner). The comparison: see the failure note on
# the model bench's run time.
MMD_SEQUENCE = [29, 29, 28]
# an interval this far (input periods) from the contract's ratio is a wrong
# ratio; nearer, it is the ratio-dependent edge (the mmd ratio bench counts
# both beyond its 0.02 as ratio errors: at ss the edge moves 11.5 ps, 0.041
# of an input period)
MMD_WRONG_RATIO = 0.25
# ---- the flop's offset at the corner: the saff bench's flip point to the
# cell of SAFF_BISECT bisections of its +-1 ps bracket (2 ps / 2^4 = 0.125
# ps) and its PFD's zero from two runs with the pump (its mismatch samples'
# reduced procedure). The cell is found by a walk on the bisection's own
# grid from the cell SAFF_GUESS_CELL (0 to +0.125 ps at the pins): its two
# ends, then one run a cell towards the flip when they do not read 1 and 0
# (flip_walk). The flop's decision is monotonic in the offset, so the walk
# ends in the cell that the bisection ends in, with the same runs at its
# ends; at the five corners of CI run CI11 (2026-12-20, model bench,
# schematic) the flip read +0.059 to +0.063 ps and, at ss, +0.185 ps: 3 or
# 4 sign runs (the first, which sets the source-to-pin shift, and the
# cell's ends) against the bisection's 7. A walk that leaves the +-1 ps
# bracket falls back to the saff bench's bisection (sf.flip_point).
SAFF_BISECT = 4
SAFF_GUESS_CELL = 8
# ---- the flop's trim (the interface fixed for the flop's 6-bit trim:
# offset binary, code 32 no trim, one step a code; the count of the sign
# on the LMS's update ticks to +-2^TRIM_SHIFTS[gear]): the step a code at
# each corner, the saff bench's trim_step_ps (the least-squares step over
# codes 0, 15, 16, 32, 47, 48 and 63; signoff sim signoff/rafin.toml saff
# --corner C, 2026-12-21, schematic): tt 06:39-06:49 UTC, ss 06:39-06:50,
# ff 06:51-07:00, ss_cold 06:57-07:08, ff_hot 07:01-07:11. Across the
# 16-unit groups' carries (15 to 16, 47 to 48) the step is 0.385 and
# 0.382 ps at tt, 0.653 and 0.644 at ss, 0.176 and 0.177 at ff, 0.705 and
# 0.638 at ss_cold, 0.084 and 0.085 at ff_hot (to 0.0625 ps); the plant
# takes the fitted step for every code. TRIM_STEP_S is the step at this
# bench's corner (SIGNOFF_CORNER, read as main reads it), None at a
# corner not in the table, where the plant's construction fails.
SAFF_TRIM_STEP_S = {"tt": 0.5372e-12, "ss": 0.6781e-12, "ff": 0.4532e-12, "ss_cold": 0.6070e-12,
                    "ff_hot": 0.4909e-12}
TRIM_STEP_S = SAFF_TRIM_STEP_S.get(os.environ.get("SIGNOFF_CORNER", "?"))
TRIM_SHIFTS = (2, 5)
# ---- the flop's offset over mismatch: sigma over 16 samples at tt, the
# trim at code 32 (saff bench, --at saff_samples=8 for seeds 1-8 and --at
# saff_samples=16 --at saff_first=9 for seeds 9-16, run side by side,
# 2026-12-21 06:23-06:39 UTC, schematic; the 16 offsets together: mean
# -0.05 ps, worst -6.43 ps, seed 16)
SAFF_SIGMA_S = 3.547e-12
# ---- the DTC's mismatch: the 16 samples' delays at tt about the mid code C0
# (tests/cases/make_dtc_inl_samples.py wrote the file; its first lines name
# the runs)
INL_SAMPLES = ROOT / "tests" / "cases" / "dtc_inl_samples_tt.csv"
# ---- the VCO's pushing: each supply or reference level held PUSH_POINT,
# the frequency read over its last PUSH_MEAS (6-8 ns after the step; the
# first read, 0.5-1.6 ns after it, is printed beside, and the read 5-6 ns
# after it for the settling). At ss the tail-current pushing read over
# 1.5-2.5, 2.5-4.0 and 3.2-4.0 ns after its step -0.214, -0.149 and -0.136
# MHz/uA (model bench, schematic, 2026-12-20 17:45-17:54 UTC): still moving
# at 4 ns
PUSH_POINT = 8.0e-9
PUSH_MEAS = 2.0e-9
# ---- DTC: the codes measured (the dtc bench's own procedure) span one
# VCO period at 3.55 GHz about the mid code C0 (dtc_window), the most that
# the converged gain sets (the fractional spur's codes), plus 10 % of the
# first run's LSB estimate and 2 codes to spare; main() fails when the
# measured LSB asks more. Codes outside (set only while the LMS pulls a
# gain from 30 % above its optimum, in the
# first few microseconds of its 150 us) are extended along the LSB in the
# plant: the gain that the LMS converges to, and its error 150 us on, are
# set by the codes within one period and by the LMS's step, not by the INL
# of codes that it leaves in its first microseconds (tenths of a ps).
DTC_SPAN_S = 1.02 / 3.55e9
DTC_CODE_MARGIN = 0.10
# Not every code of 0..last is measured: the codes 0..last fall into
# segments of DTC_SEGMENT codes, 16k to 16k + 15, whose ends lie on either
# side of the carries of bits 4 to 7, and in each segment its first, middle
# (16k + 8) and last code are measured (and code last), one code a 4 ns
# period as the dtc bench does it; each other code's delay is read off the
# parabola through its segment's three (dtc_fill). The model bench runs the
# nominal DTC (no mismatch), whose curve is smooth within a segment: its
# units are alike and switched by buffers scaled with the bit, so the
# carries leave small steps (DNL 0.10 ps at tt, 0.18 ps at ss over the
# 282 ps span, the dtc bench), the largest at the carries of the big bits,
# which the segments' ends hold as measured. On this bench's delays of every
# code (model bench, schematic, tt 2026-12-20 11:55 UTC, ss 12:53 UTC) the
# segments read every delay within 0.013 ps (tt) and 0.042 ps (ss), the INL
# within 0.0005 and 0.010 ps, frac_spur within 0.001 dB (ff, 12:59 UTC:
# 0.027 ps, 0.007 ps, 0.008 dB); a cubic spline through every 8th code
# missed the step at ss's carry into bit 6 (0.15 ps above its neighbours)
# by 0.13 ps. The whole bench with it: see the failure note on the model
# bench's run time.
DTC_SEGMENT = 16
# ---- N for the spur and the jitter
# frac_spur's sweep: N = 28.4..29.6 in steps of 0.02, and about each
# simple fraction p/q (q = 1 .. SPUR_Q, inside the range) the points whose
# q-th line (the one that folds to the lowest offset, q |N - p/q| fref)
# walks through the closed loop's band and peak: offsets from SPUR_FM_LO to
# SPUR_FM_HI, SPUR_PER_DEC[q] a decade, on both sides; each N's fractional
# word a multiple of SPUR_WORD_STEP (its pattern at most 2^20 /
# SPUR_WORD_STEP ticks long, the offset's grid 1.9 kHz). spur_grid prints
# the spacing against |H|.
N_SWEEP = np.round(np.arange(28.4, 29.6 + 1e-9, 0.02), 6)
SPUR_Q = 4
SPUR_FM_LO, SPUR_FM_HI = 20e3, 20e6
SPUR_PER_DEC = {1: 24, 2: 12, 3: 8, 4: 8}
SPUR_WORD_STEP = 16
SPUR_LMS_CAND = 4  # the worst N of each first pass that get an LMS run of their own
# every N of the sweep nearer its integer than this (the spur's offset) gets an LMS
# run of its own too (with the calibration rule where NEAR)
SPUR_NEAR_HZ = 2e6
N_RJ = np.round(np.arange(28.4, 29.6 + 1e-9, 0.1), 6)
# ---- LMS (rafin_lms: mu = 2^-step codes per tick per unit of residue):
# the event model runs the register block's reset values (rafin_regs): step
# field 15 (step -1, mu = 2 codes) for GEAR_RST = 8192 updates
# (acquisition), then step_fine 4 (tracking),
# the DTC's gain through the IIR smoother of shift 3; the regressor is the
# residue's first difference and the code centred on C0 (rafin_lms,
# rafin_accum; rafin.model.lms_run)
LMS_STEP = 15
LMS_STEP_FINE = 4
LMS_GEAR = 8192
LMS_IIR = 3
GAIN_MAX_CODES = (2 ** 24 - 1) / 2 ** 16  # rafin_lms's gain register, Q8.16
LMS_N = 29.25
LMS_T_US = 150.0
# the convergence time's offsets from N = 29 (both signs)
CONV_OFFSETS_HZ = [20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6, 20e6]

# ---- the logic's runs (Icarus under cocotb: the two LMS starts and the
# lock, each in its own folder) run one after the other at the moment they
# can start: the two LMS runs once the plant's parameters are measured (the
# VCO's tuning, the filter, the pump's gain, the bias, the DTC and the flop
# come first), the lock once the divider is known to divide. Never beside an
# ngspice run: signoff gives a run one core, and a bench that ran its logic
# in a second process beside its ngspice would take two (a machine with
# fewer cores would then run slower than the bench's figures say). One after
# the other, after the last ngspice run and the model's Python, the logic
# took 57-75 s a corner (CI run CI11, 2026-12-20, model bench, schematic).
# Each LMS run's 37500 reference cycles spent about half their time in the
# plant's Python, most of it predicting the next divider edge (three
# filter updates an event): the prediction now takes only the filter's
# mean (rafin.plant, _Filter.mean3, the same operations as the update, so
# the same numbers; tests/test_plant.py checks them bit for bit), and the
# cocotb driver no longer stops the simulator at the plant's own feedback
# edge, which the logic does not see (benches/logic_tests.py). Model bench,
# schematic, before (2026-12-21, tt 06:24-06:32, ss 06:24-06:32 UTC) and
# after (tt 06:49-06:57, ss 06:49-06:57 UTC): lms_error, lms_opt_error
# and lock_time the same to their printed digits at tt and ss (the LMS
# run's figures file the same byte for byte at tt); the logic's runs 51.7
# / 43.9 s (tt) and 47.1 / 43.6 s (ss) at load 9-11; the LMS run from -30 %
# at tt alone, old and new one after the other twice: 26.7 / 24.1 and 25.4
# / 19.6 s of CPU.


class LogicRun:
    """One logic run, made at once (one process at a time); result() gives
    back what it returned, or raises what it raised, where the bench reads
    it (so a failed run reaches the bench's own failure message)."""

    def __init__(self, fn, *args, **kwargs):
        self.value, self.error = None, None
        try:
            self.value = fn(*args, **kwargs)
        except Exception as exc:  # noqa: BLE001 - re-raised by result()
            self.error = exc

    def result(self):
        if self.error is not None:
            raise self.error
        return self.value



START = time.monotonic()
# rafin_vco's tail diode as built (vco_tail_diode), set in main()
TAIL = ["* (the tail diode is read from the netlist in main)"]
NG_SECONDS = [0.0]
# ngspice seconds by part of the bench (printed at the end: where the time goes)
PART = ["setup"]
PART_SECONDS: dict[str, float] = {}


def part(name: str) -> None:
    """The ngspice runs from here on count toward part `name`."""
    PART[0] = name


def add_seconds(seconds: float) -> None:
    NG_SECONDS[0] += seconds
    PART_SECONDS[PART[0]] = PART_SECONDS.get(PART[0], 0.0) + seconds


def timed(fn, *args, **kw):
    """fn(*args, **kw) and its wall-clock seconds."""
    t0 = time.monotonic()
    res = fn(*args, **kw)
    return res, time.monotonic() - t0


def ng(deck: Path, text: str) -> None:
    add_seconds(run_ngspice(deck, text))


def read_cols(path: Path, ncols: int, min_rows: int = 1) -> np.ndarray:
    """wrdata output (with wr_singlescale and wr_vecnames: one header line,
    time first) as an array; a missing or short file ends the bench."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        fail(f"cannot read {path}: {exc}")
    if data.shape[1] != ncols or data.shape[0] < min_rows or not np.all(np.isfinite(data)):
        fail(f"{path}: {data.shape} is not {ncols} finite columns of {min_rows}+ rows")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep]


# ================================================================ filter
def subckt_text(netlist: str, name: str) -> str:
    text = Path(netlist).read_text()
    m = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        fail(f"{name} is not in {netlist}")
    return m.group(0)


def si(value: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg]?)", value.strip().lower())
    if not m:
        fail(f"cannot read the value {value!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}[m.group(2)]
    return float(m.group(1)) * scale


def lf_devices(body):
    """The kit resistors (rppd) and capacitors (cap_cmim) of a subcircuit's
    text: (name, [node, node], model, [key=value ...]) each."""
    devs = []
    for line in body.splitlines():
        w = line.split()
        if len(w) > 3 and w[0].lower().startswith(("xr", "xc")):
            mname = next((x for x in w if x.lower() in ("rppd", "cap_cmim")), None)
            if mname:
                devs.append((w[0], w[1:3], mname.lower(), [x for x in w if "=" in x]))
    return devs


def wire_caps(texts, nodes=("c1t", "cp", "vctrl")):
    """The plain capacitors (C name node vss value) of the texts on each of
    `nodes`, summed a node (F)."""
    wire = {n: 0.0 for n in nodes}
    for text in texts:
        for line in text.splitlines():
            w_ = line.split()
            if len(w_) == 4 and w_[0].lower().startswith("c") and w_[2].lower() == "vss" and w_[1].lower() in wire:
                wire[w_[1].lower()] += si(w_[3])
    return wire


def measure_filter(header, netlist, rundir, c_vco):
    """R1, C1, C2, R3, C3 of rafin_lf at the corner: each kit device alone in
    an AC run at 100 kHz; the plain capacitors (wire loads) of rafin_lf and
    of rafin_pll on the filter's nodes added to the node's capacitor; the
    VCO's vctrl input capacitance added to C3."""
    body = subckt_text(netlist, "rafin_lf")
    devs = lf_devices(body)
    if len(devs) != 5:
        fail(f"rafin_lf: expected 5 kit resistors and capacitors, found {len(devs)}")
    lines = ["* model_tb: rafin_lf's devices alone, AC at 100 kHz", f'.include "{header}"',
             f'.include "{netlist}"']
    for i, (name, nodes, mname, params) in enumerate(devs):
        lines.append(f"V{i} a{i} 0 dc 0 ac 1")
        if mname == "rppd":
            lines.append(f"{name} a{i} 0 0 rppd {' '.join(params)}")
        else:
            lines.append(f"{name} a{i} 0 cap_cmim {' '.join(params)}")
    out = rundir / "model_lf_devices.txt"
    lines += [".control", "ac lin 1 100k 100k"]
    for i in range(len(devs)):
        lines += [f"let yr{i} = real(-i(V{i}))", f"let yi{i} = imag(-i(V{i}))",
                  f"print yr{i} yi{i} >> {out}"]
    lines += ["quit", ".endc", ".end"]
    out.unlink(missing_ok=True)
    ng(rundir / "model_lf_devices.sp", "\n".join(lines) + "\n")
    txt = out.read_text()
    vals = {}
    w = 2 * math.pi * 100e3
    for i, (name, nodes, mname, _) in enumerate(devs):
        re_ = re.search(rf"\byr{i}\s*=\s*([-+0-9.eE]+)", txt)
        im_ = re.search(rf"\byi{i}\s*=\s*([-+0-9.eE]+)", txt)
        if not (re_ and im_):
            fail(f"filter device {name}: no admittance in {out}")
        y = complex(float(re_.group(1)), float(im_.group(1)))
        key = tuple(sorted(n.lower() for n in nodes))
        if mname == "rppd":
            vals[("R",) + key] = (1 / y).real
        else:
            vals[("C",) + key] = y.imag / w
    try:
        r1 = vals[("R", "c1t", "cp")]
        r3 = vals[("R", "cp", "vctrl")]
        c1 = vals[("C", "c1t", "vss")]
        c2 = vals[("C", "cp", "vss")]
        c3 = vals[("C", "vctrl", "vss")]
    except KeyError as exc:
        fail(f"rafin_lf's devices are not wired as R1 cp-c1t, C1, C2, R3 cp-vctrl, C3: {exc}")
    wire = wire_caps([body, (ROOT / "analog" / "rafin_pll.spice").read_text()])
    return {"r1": r1, "c1": c1 + wire["c1t"], "c2": c2 + wire["cp"], "r3": r3,
            "c3_lf": c3 + wire["vctrl"], "c3": c3 + wire["vctrl"] + c_vco,
            "c_wire_pf": sum(wire.values()) * 1e12}


# ================================================================ VCO
def vco_base(header, netlist, band, tspc):
    return vco_tb_tune.common_deck(header, netlist, band, tspc)


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def stepped(levels, t_first, t_point, edge=20e-12):
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        ts = t_first + (i - 1) * t_point
        pts += [(ts, levels[i - 1]), (ts + edge, levels[i])]
    return pts


def seg_freqs(t, vd, n, t_first, t_point, t_meas):
    """Mean frequency over the last t_meas of each of n segments."""
    c = measure.crossings(t, vd, 0.0, "rise")
    out = []
    for i in range(n):
        end = t_first + i * t_point
        e = measure.window(c, end - t_meas, end) if c.size else c
        if e.size < 3:
            fail(f"vco: no steady oscillation in segment {i} ({e.size} edges)")
        out.append(measure.mean_frequency(e))
    return np.array(out)


def tune_band(header, netlist, rundir, band, tspc):
    base = vco_base(header, netlist, band, tspc)
    tstop = T_FIRST + (len(VCTRL_POINTS) - 1) * T_POINT
    text = base.replace("Vctl vcs 0 0.6", f"Vctl vcs 0 pwl({pwl(stepped(VCTRL_POINTS, T_FIRST, T_POINT))})")
    text = text.replace("R3 vcs vctrl 15k", "* vctrl stepped from 100 ohm (0.1 ns with C3)\nR3 vcs vctrl 100")
    if text == base:
        fail("vco_tb_tune.common_deck no longer has the lines this bench edits")
    data = rundir / f"model_tune_b{band:02d}.dat"
    text += (".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {TUNE_STEP:g} {tstop:.6e} 0 {TUNE_STEP:g}\nlet vd = v(outp)-v(outn)\n"
             f"wrdata {data} vd\nquit\n.endc\n.end\n")
    ng(rundir / f"model_tune_b{band:02d}.sp", text)
    d = read_cols(data, 2, 100)
    return seg_freqs(d[:, 0], d[:, 1], len(VCTRL_POINTS), T_FIRST, T_POINT, T_MEAS)


def vco_cin(header, netlist, rundir, tspc):
    out = rundir / "model_vco_cin.txt"
    out.unlink(missing_ok=True)
    ng(rundir / "model_vco_cin.sp", vco_tb_tune.ac_deck(header, netlist, tspc, out))
    m = re.search(r"cin\s*=\s*([-+0-9.eE]+)", out.read_text() if out.is_file() else "")
    if not m:
        fail("vco: no input capacitance from the AC run")
    return float(m.group(1))


def pushing(header, netlist, rundir, band, vctrl, tspc, vdd):
    """df/dItail (Hz/A of the tail's reference, rafin_bias's ivco_ref) and
    df/dVdd (Hz/V of the core's supply): segments nominal, I -5 uA, I +5 uA
    (a step source beside the bias block's output), V -2 %, V +2 %, each
    PUSH_POINT long, the frequency over its last PUSH_MEAS (after it has
    settled); the same read 0.5-1.6 ns after each step is returned beside
    (early: the gains as this bench read them before)."""
    base = vco_base(header, netlist, band, tspc)
    i_lv = [0.0, -5e-6, 5e-6, 0.0, 0.0]
    v_lv = [vdd, vdd, vdd, 0.98 * vdd, 1.02 * vdd]
    if vco_tb_tune.BIAS_END not in base:
        fail("vco_tb_tune.common_deck no longer has the bias block this bench steps")
    text = base.replace(vco_tb_tune.BIAS_END, "* the pushing steps, added to rafin_bias's ivco_ref\n"
                        f"Ipush vddr itail pwl({pwl(stepped(i_lv, T_FIRST, PUSH_POINT))})\n{vco_tb_tune.BIAS_END}")
    text = text.replace("Vvco vddv 0 {vdd}", f"Vvco vddv 0 pwl({pwl(stepped(v_lv, T_FIRST, PUSH_POINT))})")
    text = text.replace("Vctl vcs 0 0.6", f"Vctl vcs 0 {vctrl:.4f}")
    data = rundir / "model_push.dat"
    tstop = T_FIRST + 4 * PUSH_POINT
    text += (".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {TUNE_STEP:g} {tstop:.6e} 0 {TUNE_STEP:g}\nlet vd = v(outp)-v(outn)\n"
             f"wrdata {data} vd v(itail)\nquit\n.endc\n.end\n")
    ng(rundir / "model_push.sp", text)
    d = read_cols(data, 3, 100)
    f = seg_freqs(d[:, 0], d[:, 1], 5, T_FIRST, PUSH_POINT, PUSH_MEAS)
    # the early read (0.5-1.6 ns after each step) and the one 5-6 ns after it
    cr = measure.crossings(d[:, 0], d[:, 1], 0.0, "rise")

    def read(a, b):
        return [f[0]] + [measure.mean_frequency(measure.window(cr, T_FIRST + (i - 1) * PUSH_POINT + a,
                                                               T_FIRST + (i - 1) * PUSH_POINT + b))
                         for i in range(1, 5)]
    early, late = read(0.5e-9, 1.6e-9), read(5e-9, 6e-9)
    v_diode = float(np.interp(T_FIRST - 0.1e-9, d[:, 0], d[:, 2]))
    return ((f[2] - f[1]) / 10e-6, (f[4] - f[3]) / (0.04 * vdd), v_diode,
            ((early[2] - early[1]) / 10e-6, (early[4] - early[3]) / (0.04 * vdd),
             (late[2] - late[1]) / 10e-6, (late[4] - late[3]) / (0.04 * vdd)))


def isf(header, netlist, rundir, band, vctrl, tspc, f_est):
    """Phase shift per charge h(x) (rad/C) of a kick into outp at phase x of
    the cycle (x in [0, 1) from the rising zero crossing of outp - outn);
    and the tank voltages over one steady cycle at N_PHASE phases."""
    base = vco_base(header, netlist, band, tspc)
    base = base.replace("Vctl vcs 0 0.6", f"Vctl vcs 0 {vctrl:.4f}")
    t_est = 1 / f_est
    gap = round(T_GAP / t_est) * t_est  # whole periods, so kick k lands at phase k / N_KICK
    kicks = []  # (time of the kick's peak, charge)
    for k in range(N_KICK):
        kicks.append((T_ISF0 + k * gap + (k / N_KICK) * t_est, KICK_Q))
    for j, k in enumerate(range(0, N_KICK, N_KICK // ISF_LIN_KICKS)):  # linearity: twice the charge
        kicks.append((T_ISF0 + (N_KICK + j) * gap + (k / N_KICK + 0.5 / N_KICK) * t_est, 2 * KICK_Q))
    pts = [(0.0, 0.0)]
    for tk, q in kicks:
        ipk = 2 * q / KICK_W
        pts += [(tk - KICK_W / 2, 0.0), (tk, ipk), (tk + KICK_W / 2, 0.0)]
    tstop = T_ISF0 + len(kicks) * gap + 1.5 * t_est
    data = rundir / "model_isf.dat"
    text = base + (f"* the kicks: triangular current pulses into outp\nIkick 0 outp pwl({pwl(pts)})\n"
                   ".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                   f"tran {ISF_STEP:g} {tstop:.6e} 0 {ISF_STEP:g}\nlet vd = v(outp)-v(outn)\n"
                   f"wrdata {data} vd v(outp) v(outn)\nquit\n.endc\n.end\n")
    ng(rundir / "model_isf.sp", text)
    return isf_parse(data, kicks, tstop, t_est)


def drift_basis(c, knot_gap):
    """Columns of a cubic spline over the times c with knots about every
    knot_gap (s): 1, x, x^2, x^3 and (x - k)^3 for x > k at each inner knot,
    x the time scaled to 0..1 (the truncated-power basis: the same space of
    curves as cubic B-splines on those knots)."""
    c = np.asarray(c, dtype=float)
    n_knots = max(int((c[-1] - c[0]) / knot_gap), 1)
    x = (c - c[0]) / (c[-1] - c[0])
    cols = [x ** k for k in range(4)]
    cols += [np.where(x > k, (x - k) ** 3, 0.0) for k in np.linspace(0, 1, n_knots + 1)[1:-1]]
    return np.column_stack(cols)


def isf_parse(data, kicks, tstop, t_est):
    """Each kick's phase shift from one least-squares fit of the record's
    zero crossings: a smooth drift (cubic spline, knots every 5 ns: the
    oscillator's slow settling from its start, through the bottom plates'
    30 kohm and vctrl's R3-C3) plus a step at each kick; the crossings of
    the ISF_EXCL after each kick (its amplitude transient) are left out."""
    d = read_cols(data, 4, 1000)
    t, vd, vp, vn = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    c_all = measure.crossings(t, vd, 0.0, "rise")
    c = c_all[c_all > ISF_FIT0]
    if c.size < 50:
        fail("isf: too few zero crossings")
    n = np.arange(c.size)
    period, t0 = np.polyfit(n, c, 1)
    dev = c - (t0 + n * period)
    keep = np.ones(c.size, bool)
    for tk, _ in kicks:
        keep &= ~((c > tk - KICK_W) & (c < tk + ISF_EXCL))
    basis = drift_basis(c, 5e-9)
    nb = basis.shape[1]
    steps = np.column_stack([(c > tk).astype(float) for tk, _ in kicks])
    a = np.hstack([basis, steps])[keep]
    sol, *_ = np.linalg.lstsq(a, dev[keep], rcond=None)
    resid = float(np.std(dev[keep] - a @ sol))
    res = []
    for (tk, q), shift in zip(kicks, sol[nb:]):
        before = c_all[c_all < tk]
        x = ((tk - before[-1]) / period) % 1.0
        res.append((x, -2 * math.pi * shift / period / q, period))
    x1 = np.array([r[0] for r in res[:N_KICK]])
    h1 = np.array([r[1] for r in res[:N_KICK]])
    order = np.argsort(x1)
    x1, h1 = x1[order], h1[order]
    hmax = np.max(np.abs(h1))
    lin = []
    for x2, h2, _ in res[N_KICK:]:
        h_at = np.interp(x2, x1, h1, period=1.0)
        lin.append(abs(h2 - h_at) / hmax)
    c = c_all
    # one steady cycle at the end: the tank at N_PHASE phases
    c_end = c[c > tstop - 1.5 * t_est]
    if c_end.size < 1:
        fail("isf: no crossing in the last cycle")
    t_a = c_end[0]
    xs = np.arange(N_PHASE) / N_PHASE
    tp = t_a + xs * period
    if tp[-1] > t[-1]:
        tp = tp - period
    v_p = np.interp(tp, t, vp)
    v_n = np.interp(tp, t, vn)
    amp = 0.5 * (np.max(vp[t > tstop - 2 * t_est]) - np.min(vp[t > tstop - 2 * t_est]))
    return {"x": x1, "h": h1, "lin_dev": max(lin), "xs": xs, "vp": v_p, "vn": v_n,
            "period": period, "amp": amp, "f": 1 / period, "fit_resid_s": resid}


def vco_noise(header, netlist, rundir, band, vctrl, tspc, vp, vn):
    """.noise of the short-circuit current into outp with outp and outn held
    at (vp[i], vn[i]), and of the sum of the currents into outp and outn
    (the two nodes' common noise: the tail's, see model.vco_phase_noise):
    one spectrum a phase each, A^2/Hz. Returns (frequencies, outp's, the
    sum's). The tail's reference is rafin_bias's ivco_ref at this corner,
    read at the deck's operating point and put back as a noiseless source
    (vco_tb_tune.ideal_reference): its noise is the bias bench's part
    (bias_noise, through the pushing), not counted twice."""
    base = vco_base(header, netlist, band, tspc).replace("Vctl vcs 0 0.6", f"Vctl vcs 0 {vctrl:.4f}")
    opf = rundir / "model_vco_noise_iref.txt"
    opf.unlink(missing_ok=True)
    ng(rundir / "model_vco_noise_iref.sp", base + f".control\nop\nprint i(Vmi) > {opf}\nquit\n.endc\n.end\n")
    m = re.search(r"i\(vmi\)\s*=\s*([-+0-9.eE]+)", opf.read_text() if opf.is_file() else "", re.I)
    if not m:
        fail("vco noise: no reference current at the operating point")
    try:
        base = vco_tb_tune.ideal_reference(base, float(m.group(1)))
    except ValueError as exc:
        fail(f"vco noise: {exc}")
    lines = [base,
             # 1 Gohm from every node to ground: at ss_cold, with the tail on
             # the bias block's bandgap copy, the operating point with the
             # tank held at the cycle's last point failed in every gmin and
             # source step and in the transient op ("timestep too small" at
             # the divider buffer's xdb.on; model bench, ss_cold, 2026-12-22
             # 03:05-03:15 UTC, schematic), as the loop deck's dynamic nodes
             # did; with it every point converges and the spectra of the
             # points that converged without it move by at most 1e-4
             # (the same deck by hand, 03:16 UTC)
             ".options rshunt=1e9",
             "* tank nodes held at the cycle's values; the current into outp read",
             "Vhp outp 0 dc 0.6", "Vhn outn 0 dc 0.6", "Hn nout 0 Vhp 1",
             "* the sum of the two currents: v(nsum) = i(Vhp) + i(Vhn) on 1 ohm",
             "Fsp nsum 0 Vhp 1", "Fsn nsum 0 Vhn 1", "Rsum nsum 0 1 noisy=0",
             "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0", ".control"]
    files, files_sum = [], []
    for i, (a, b) in enumerate(zip(vp, vn)):
        f = rundir / f"model_vco_noise_{i:02d}.dat"
        fs = rundir / f"model_vco_noise_sum_{i:02d}.dat"
        for x in (f, fs):
            x.unlink(missing_ok=True)
        files.append(f)
        files_sum.append(fs)
        lines += [f"alter Vhp dc = {a:.6f}", f"alter Vhn dc = {b:.6f}",
                  f"noise v(nout) Iin {NOISE_GRID}", f"setplot noise{4 * i + 1}",
                  f"wrdata {f} onoise_spectrum",
                  f"noise v(nsum) Iin {NOISE_GRID}", f"setplot noise{4 * i + 3}",
                  f"wrdata {fs} onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    ng(rundir / "model_vco_noise.sp", "\n".join(lines) + "\n")
    spec, spec_sum = [], []
    for f, fs in zip(files, files_sum):
        for x, out in ((f, spec), (fs, spec_sum)):
            d = np.loadtxt(x, ndmin=2) if x.is_file() else np.zeros((0, 2))
            if d.shape[0] < 10 or d.shape[1] != 2:
                fail(f"vco noise: {x} is missing or short")
            out.append(d[:, 1] ** 2)
    return d[:, 0], np.array(spec), np.array(spec_sum)


# ================================================================ PFD / pump
def pump_lines(code, vdd):
    """The pump at `code`, its bias block and the VCO tail's diode on
    ivco_ref, the output held at VOUT_CP through 1 ohm (the pump's and the
    bias's part of every pump deck)."""
    bits = [(code >> k) & 1 for k in range(4)]
    return [
        "Xcp up upb dn dnb out ic0 ic1 ic2 ic3 icp_ref vddc 0 rafin_cp",
        "Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias",
        "* the VCO's tail input diode loads ivco_ref (rafin_vco's, as built)",
        TAIL[0],
        "Cvm vmid 0 10f",
        *[f"Vc{k} ic{k} 0 {{{b}*vdd}}" for k, b in enumerate(bits)],
        "* the held output through 1 ohm (pfd_tb_deadzone: timestep too small without it)",
        f"Vout outx 0 {VOUT_CP}", "Rout out outx 1",
    ]


def cp_op_decks(header, netlist, code, vdd, data_pfd, data_pump):
    """The two operating-point decks that seed the pump run's operating
    point: the PFD alone with ref and fb low from a .nodeset of its rest,
    and the pump and bias alone with up, upb, dn, dnb held at that rest by
    sources; each prints every node (`print all`)."""
    rest = " ".join(f"v({n})={v * vdd:.4f}" for n, v in PFD_REST.items())
    common = [f'.include "{header}"', f'.include "{netlist}"']
    tail = [".options method=trap rshunt=1e12", ".control", "op"]
    pfd = ["* model_tb: rafin_pfd alone at rest, operating point", *common,
           "Vddp vddps 0 {vdd}", "Rddp vddps vddp 1",
           "Vrefs refs 0 0", "Rref refs ref 50", "Vfbs fbs 0 0", "Rfb fbs fb 50",
           "Xpfd ref fb up upb dn dnb vddp 0 rafin_pfd", f".nodeset {rest}",
           *tail, f"print all > {data_pfd}", "quit", ".endc", ".end"]
    pump = [f"* model_tb: rafin_cp at code {code} and rafin_bias, the PFD's outputs held at rest", *common,
            "Vdd vdds 0 {vdd}", "Rdd vdds vdd 1", "Vddc vddcs 0 {vdd}", "Rddc vddcs vddc 1",
            "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
            *pump_lines(code, vdd), *tail, f"print all > {data_pump}", "quit", ".endc", ".end"]
    return "\n".join(pfd) + "\n", "\n".join(pump) + "\n"


def op_state(path):
    """The node voltages (node: volts) that `print all` wrote after an op
    (rafin.bench.read_op_print); fewer than 5 nodes end the bench."""
    return read_op_print(path, 5)


def check_rest(state, vdd, margin=0.1):
    """Fails unless the PFD's outputs in an operating point are at rest: up
    and dn below margin x vdd, upb and dnb above (1 - margin) x vdd."""
    off = [n for n in ("up", "dn") if not state.get(n, vdd) < margin * vdd]
    off += [n for n in ("upb", "dnb") if not state.get(n, 0.0) > (1 - margin) * vdd]
    if off:
        fail("the PFD's operating point is not at rest: " + ", ".join(f"{n} {state.get(n)}" for n in off))


def cp_gain_deck(header, netlist, code, vdd, data, state):
    ref_edges = [1e-9 + CP_PERIOD * k for k in range(len(CP_OFFSETS))]
    fb = [(0.0, 0.0)]
    for te, off in zip(ref_edges, CP_OFFSETS):
        s = te + off - 15e-12  # the 50 % point of a 30 ps edge at te + off
        fb += [(s, 0.0), (s + 30e-12, vdd), (s + 30e-12 + CP_HIGH, vdd), (s + 60e-12 + CP_HIGH, 0.0)]
    tstop = ref_edges[-1] + CP_PERIOD
    lines = [
        f"* model_tb: rafin_pfd driving rafin_cp at code {code} into {VOUT_CP} V",
        f'.include "{header}"', f'.include "{netlist}"',
        "* supplies through 1 ohm of wiring, one a block, as in pfd_tb_deadzone",
        "Vdd vdds 0 {vdd}", "Rdd vdds vdd 1",
        "Vddp vddps 0 {vdd}", "Rddp vddps vddp 1",
        "Vddc vddcs 0 {vdd}", "Rddc vddcs vddc 1",
        f"Vrefs refs 0 pulse(0 {{vdd}} {1e-9 - 15e-12:.6e} 30p 30p {CP_HIGH:.4e} {CP_PERIOD:.4e})",
        "Rref refs ref 50",
        f"Vfbs fbs 0 pwl({pwl(fb)})", "Rfb fbs fb 50",
        "Xpfd ref fb up upb dn dnb vddp 0 rafin_pfd",
        *pump_lines(code, vdd),
        "* Newton's first guess: the PFD at rest and the pump trimmed there, from",
        "* the two operating-point decks (cp_op_decks); from the whole deck alone",
        "* the operating point at ss_cold went through gmin stepping to up and dn",
        "* both half on (the PFD's reset loop at DC), which left the pump trimmed",
        "* off its rest (see the failure note on the pump's operating point)",
        ".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(state.items())),
        "* rshunt: 1 Tohm from every node to ground gives the PFD's dynamic nodes a",
        "* DC path; without it the operating point at code 15 (tt) stopped on a",
        "* singular matrix in the bias block. 1 pA moves a cycle's charge by 3e-9 fC.",
        ".options method=trap rshunt=1e12",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {tstop:.6e} 0 {CP_STEP:g}",
        f"wrdata {data} i(Vout) v(up) v(dn)", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", ref_edges, tstop


def cp_gain(header, netlist, rundir, code, vdd):
    data = rundir / f"model_cp_c{code:02d}.dat"
    op_pfd, op_pump = rundir / f"model_cp_op_pfd_c{code:02d}.txt", rundir / f"model_cp_op_pump_c{code:02d}.txt"
    for f in (op_pfd, op_pump):
        f.unlink(missing_ok=True)
    d_pfd, d_pump = cp_op_decks(header, netlist, code, vdd, op_pfd, op_pump)
    ng(rundir / f"model_cp_op_pfd_c{code:02d}.sp", d_pfd)
    ng(rundir / f"model_cp_op_pump_c{code:02d}.sp", d_pump)
    pfd_state = op_state(op_pfd)
    check_rest(pfd_state, vdd)
    state = {**op_state(op_pump), **{k: v for k, v in pfd_state.items() if k.startswith("xpfd.")}}
    state.update({k: pfd_state[k] for k in ("ref", "fb")})
    text, ref_edges, tstop = cp_gain_deck(header, netlist, code, vdd, data, state)
    ng(rundir / f"model_cp_c{code:02d}.sp", text)
    d = read_cols(data, 4, 100)
    return cp_parse(d[:, 0], d[:, 1], d[:, 2], ref_edges, vdd, code, dn=d[:, 3])


def cp_parse(t, i, up, ref_edges, vdd, code, dn=None):
    """The pump's figures from one cp_gain run: the charge of each cycle
    (i(Vout), the current out of the pump's output into the held node,
    integrated from 0.5 ns before each reference edge to 0.5 ns before the
    next), the gain Ieff = dQ/dt of each +-5 ps pair of cycles (their mean,
    and how far the pairs differ), the charge at zero offset (cycle 1) and
    the up pulse's width there (the reset pulse). A run whose pairs differ
    by more than CP_PAIR_TOL, or whose PFD is not at rest at the start,
    fails."""
    q = []
    for k, te in enumerate(ref_edges):
        a, b = te - 0.5e-9, min(te + CP_PERIOD - 0.5e-9, t[-1])
        q.append(measure.mean_power(t, i, 1.0, a, b) * (b - a))
    q = np.array(q)
    pairs = [(a, a + 1) for a in range(2, len(CP_OFFSETS) - 1, 2)]
    g = [(q[a] - q[b]) / (CP_OFFSETS[a] - CP_OFFSETS[b]) for a, b in pairs]
    spread = float(abs(g[0] - g[1]) / abs(np.mean(g)))
    if spread > CP_PAIR_TOL:
        fail(f"pump code {code}: its two +-5 ps pairs differ by {100 * spread:.1f} %: the pump is not at rest")
    if up[0] > 0.1 * vdd or (dn is not None and dn[0] > 0.1 * vdd):
        fail(f"pump code {code}: the PFD is not at rest at the start (up {up[0]:.3f} V"
             + (f", dn {dn[0]:.3f} V)" if dn is not None else ")"))
    half = vdd / 2
    r = measure.crossings(t, up, half, "rise")
    f = measure.crossings(t, up, half, "fall")
    te = ref_edges[1]
    r1 = r[(r > te - 0.2e-9) & (r < te + 0.5 * CP_PERIOD)]
    f1 = f[f > (r1[0] if r1.size else 1)]
    if r1.size < 1 or f1.size < 1:
        fail(f"pump code {code}: no up pulse at zero offset")
    return {"ieff": float(np.mean(g)), "ieff_spread": spread,
            "q0": float(q[1]), "t_on": float(f1[0] - r1[0])}


def pump_gains(cp):
    """Ieff of every code: the measured figure for the codes in cp, the
    nearest measured code's scaled by the legs' design ratio (1 + code) for
    the others (see the note on the pump's codes after VOUT_CP)."""
    if not cp:
        fail("pump: no code measured")
    out = []
    for c in range(16):
        if c in cp:
            out.append(cp[c]["ieff"])
        else:
            m = min(cp, key=lambda k: (abs(k - c), k))
            out.append(cp[m]["ieff"] * (1 + c) / (1 + m))
    return np.array(out)


def cp_noise(header, netlist, rundir, vdd, codes):
    """.noise of the pump's output current with up and dn both on at each of
    `codes` (A^2/Hz; the frequencies and {code: spectrum}): the idle
    operating point first gives the PMOS gate that the amplifier trims,
    which is then held. The jitter reads the register table's codes only,
    so only those are run (every code took 16 .noise runs)."""
    lines = [
        "* model_tb: rafin_cp output current noise, both switches on",
        f'.include "{header}"', f'.include "{netlist}"',
        "Vdd vdd 0 {vdd}",
        "Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias",
        TAIL[0],
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "Vc0 ic0 0 0", "Vc1 ic1 0 0", "Vc2 ic2 0 0", "Vc3 ic3 0 0",
        "Xcp up upb dn dnb out ic0 ic1 ic2 ic3 icp_ref vdd 0 rafin_cp",
        f"Vout out 0 {VOUT_CP}", "Hn nout 0 Vout 1",
        "* the PMOS gate held (through Rvbp, open in the idle operating point)",
        "Vvbp vbh 0 0.5", "Rvbp vbh xcp.vbp 1e12 noisy=0",
        "* the dummy node's DC path while both switches are on",
        "Rdum xcp.dum out 1e9 noisy=0",
        "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0",
        ".control",
    ]
    codes = sorted(set(int(c) for c in codes))
    if not codes or min(codes) < 0 or max(codes) > 15:
        fail(f"pump noise: codes {codes} are not of 0..15")
    files = []
    for i, c in enumerate(codes):
        f = rundir / f"model_cp_noise_{c:02d}.dat"
        f.unlink(missing_ok=True)
        files.append(f)
        bits = [(c >> k) & 1 for k in range(4)]
        lines += [f"alter Vc{k} dc = {b * vdd}" for k, b in enumerate(bits)]
        lines += ["alter Vup dc = 0", f"alter Vupb dc = {vdd}", "alter Vdn dc = 0", f"alter Vdnb dc = {vdd}",
                  "alter Rvbp resistance = 1e12", "op", "let vb = v(xcp.vbp)", "alter Vvbp dc = $&vb",
                  "alter Rvbp resistance = 1e-3",
                  f"alter Vup dc = {vdd}", "alter Vupb dc = 0", f"alter Vdn dc = {vdd}", "alter Vdnb dc = 0",
                  f"noise v(nout) Iin {NOISE_GRID}", f"setplot noise{2 * i + 1}",
                  f"wrdata {f} onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    ng(rundir / "model_cp_noise.sp", "\n".join(lines) + "\n")
    spec = {}
    for c, f in zip(codes, files):
        d = np.loadtxt(f, ndmin=2) if f.is_file() else np.zeros((0, 2))
        if d.shape[0] < 10 or d.shape[1] != 2:
            fail(f"pump noise: {f} is missing or short")
        spec[c] = d[:, 1] ** 2
    return d[:, 0], spec


def bias_noise(header, netlist, rundir, v_diode):
    f = rundir / "model_bias_noise.dat"
    f.unlink(missing_ok=True)
    lines = [
        "* model_tb: rafin_bias, noise of the VCO reference current",
        f'.include "{header}"', f'.include "{netlist}"',
        "Vdd vdd 0 {vdd}",
        "Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias",
        "XMl1 icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u",
        f"Vh ivco_ref 0 {v_diode:.4f}", "Hn nout 0 Vh 1", "Cvm vmid 0 10f",
        "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0",
        ".control", "op", f"print v(vmid) > {f}.op", f"noise v(nout) Iin {NOISE_GRID}", "setplot noise1",
        f"wrdata {f} onoise_spectrum", "quit", ".endc", ".end",
    ]
    ng(rundir / "model_bias_noise.sp", "\n".join(lines) + "\n")
    d = np.loadtxt(f, ndmin=2)
    m = re.search(r"v\(vmid\)\s*=\s*([-+0-9.eE]+)", Path(f"{f}.op").read_text())
    if not m or d.shape[0] < 10:
        fail("bias: no vmid or no noise spectrum")
    return d[:, 0], d[:, 1] ** 2, float(m.group(1))


def lf_noise(header, netlist, rundir, c_vco):
    f = rundir / "model_lf_noise.dat"
    f.unlink(missing_ok=True)
    lines = [
        "* model_tb: rafin_lf alone, noise at vctrl (the pump an open circuit)",
        f'.include "{header}"', f'.include "{netlist}"',
        "Vhold hold 0 0", "Vmid vmid 0 0.6",
        "Xlf cp vctrl hold vmid 0 rafin_lf",
        f"Cvco vctrl 0 {c_vco:.6e}", "Cwcp cp 0 4f", "Cwv vctrl 0 4f",
        "* 1 Gohm, noiseless, sets the DC level of the floating filter",
        "Vdc vb 0 0.6", "Rdc vb cp 1G noisy=0",
        "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0",
        ".control", f"noise v(vctrl) Iin {NOISE_GRID}", "setplot noise1",
        f"wrdata {f} onoise_spectrum", "quit", ".endc", ".end",
    ]
    ng(rundir / "model_lf_noise.sp", "\n".join(lines) + "\n")
    d = np.loadtxt(f, ndmin=2)
    return d[:, 0], d[:, 1] ** 2


# ================================================================ DTC
def dtc_window(lsb):
    """The codes first..last that the model sets at this corner: the logic
    centres the code on C0 (rafin_accum: C0 + floor(K (r - 1/2)), K at most
    one VCO period at 3.55 GHz, 281.7 ps, once converged), so the codes
    within DTC_SPAN_S / 2 of C0 at the LSB `lsb` (s), with DTC_CODE_MARGIN
    to spare for the LSB's local spread and 2 codes more, held to 0..255."""
    if not (math.isfinite(lsb) and lsb > 0):
        fail(f"dtc: no LSB to size the codes from ({lsb!r})")
    half = int(math.ceil(DTC_SPAN_S / lsb * (1 + DTC_CODE_MARGIN) / 2)) + 2
    return max(model.DTC_MID - half, 0), min(model.DTC_MID + half, dtc_tb_inl.N_CODES - 1)


def dtc_codes_needed(pre_codes, pre_delays):
    """The codes to measure, from the dtc bench's first run (its delays at
    PRE_CODES): the codes of dtc_window at the first run's mean LSB; of
    those, each segment's first, middle and last code (dtc_segments;
    dtc_fill gives the codes between)."""
    c = np.asarray(pre_codes, dtype=float)
    d = np.asarray(pre_delays, dtype=float)
    if c.size < 2 or d.shape != c.shape or not np.all(np.isfinite(d)):
        fail("dtc: the first run gave no delays to size the main run from")
    lsb = np.polyfit(c, d, 1)[0]
    if not lsb > 0:
        fail(f"dtc: the first run's delays do not rise with the code (LSB {lsb:.3e} s)")
    first, last = dtc_window(lsb)
    return sorted({code for seg in dtc_segments(first, last) for code in seg[1]})


def dtc_segments(first, last):
    """The segments of codes first..last: ((first, last code of the
    segment), the codes measured in it), a segment 16k to 16k +
    DTC_SEGMENT - 1 (cut at first and last), measured at its first, middle
    and last code."""
    if last < first or first < 0:
        fail("dtc: no codes to measure")
    out = []
    for k in range(first // DTC_SEGMENT * DTC_SEGMENT, last + 1, DTC_SEGMENT):
        a, b = max(k, first), min(k + DTC_SEGMENT - 1, last)
        mid = k + DTC_SEGMENT // 2
        out.append(((a, b), sorted({a, mid if a <= mid <= b else (a + b) // 2, b})))
    return out


def dtc_fill(codes, delays):
    """The delay of every code codes[0]..codes[-1] (s) from the delays
    measured at `codes` (those of dtc_codes_needed, rising): in each segment
    (dtc_segments) the parabola through its three measured codes (the line
    through two, the code itself for one), the measured codes kept as
    measured. Codes that are not those of the segments, or delays that are
    not positive and finite, end the bench. Returns (the first code, the
    delays of codes first..last)."""
    c = [int(x) for x in codes]
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size != len(c) or not c:
        fail("dtc: the codes measured and their delays differ in number")
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        fail("dtc: a delay is not a positive number")
    segs = dtc_segments(c[0], c[-1])
    if c != sorted({code for _, m in segs for code in m}):
        fail("dtc: the codes measured are not each segment's first, middle and last code")
    at = dict(zip(c, d))
    first = c[0]
    filled = np.empty(c[-1] - first + 1)
    for (a, b), m in segs:
        x = np.arange(a, b + 1)
        y = np.array([at[k] for k in m])
        # the parabola in the segment's own codes (x - a): well conditioned
        filled[a - first:b - first + 1] = (np.polyval(np.polyfit(np.array(m) - a, y, len(m) - 1), x - a)
                                           if len(m) > 1 else y[0])
        filled[np.array(m) - first] = y
    return first, filled


def dtc_delays(header, netlist, rundir, vdd, rng=0):
    """The delay of codes first..last (dtc_window) with the dtc bench's own
    decks and procedure (benches/dtc_tb_inl.py, measure_codes: its driver,
    its arbiter flop and PFD loads clocked just after the output edge, the
    code changed after the falling edge, its paced time step) at the
    segments' first, middle and last codes (dtc_codes_needed, from its first
    run), the codes between from dtc_fill. Returns (the first code, the
    delays of codes first..last, the codes measured, their delays). main()
    fails when the measured LSB asks more codes than first..last."""
    run = dtc_tb_inl.measure_codes(header, netlist, vdd, rundir, dtc_codes_needed, tag="model_dtc", rng=rng)
    add_seconds(run["seconds"])
    codes = list(run["codes"])
    d = np.asarray(run["delays"], dtype=float)
    if d.ndim != 1 or d.size != len(codes):
        fail("dtc: the run gave no delay for each code measured")
    first, filled = dtc_fill(codes, d)
    return first, filled, codes, d


def dtc_extend(first, delays, lsb):
    """Every code 0..255 (s): the delays of codes first..first + n - 1, the
    codes below and above extended along the LSB (see DTC_SPAN_S)."""
    d = np.asarray(delays, dtype=float)
    last = first + d.size - 1
    if first < 0 or last > dtc_tb_inl.N_CODES - 1 or d.size < 2:
        fail(f"dtc: codes {first}..{last} are not inside 0..255")
    below = d[0] - lsb * np.arange(first, 0, -1)
    above = d[-1] + lsb * np.arange(1, dtc_tb_inl.N_CODES - last)
    return np.concatenate([below, d, above])


# ================================================================ time noise of the DTC and the PFD
def frozen_edge_noise(rundir, tag, tran_text, noise_base, held, stages, t_edge, vdd):
    """The time noise of an edge through a chain of stages, from .noise at
    the chain's switching points (the ramp model of each stage: a node of
    capacitance C driven by a current I crosses vdd/2 a noise charge q_n /
    I late, q_n the stage's noise current integrated over the ramp):
      one transient (tran_text, which must write `wrdata DATA` of the held
      nodes in the order of `held`) gives each stage node's vdd/2 crossing
      t_c after t_edge (stages: (node, "rise"|"fall")), its slope there and
      every held node's voltage at t_c;
      one .noise deck (noise_base: the block, its supplies and DC inputs, no
      stimulus) holds every node of `held` by a noiseless source at its
      value at t_c (the inputs, the stages' outputs and the gates between:
      the short-circuit current into each held node is that node's own
      devices'), and reads the current I into the stage's node (op) and its
      noise PSD S_i(f);
      the white part (S_w, S_i at fref / 2): each edge's own noise charge,
      the two-sided S_w / 2 over the ramp's time t_w = (vdd / 2) / slope,
      sigma_w^2 = S_w t_w / (2 I^2), independent from edge to edge (a white
      time noise of one-sided PSD 2 sigma_w^2 / fref);
      the slow part (S_i(f) - S_w, the flicker): a current that moves
      slowly against the ramp moves the crossing by t_w dI / I, so its
      time noise has the PSD (t_w / I)^2 (S_i(f) - S_w) at f itself.
    Returns (frequencies, {stage: the time noise's one-sided PSD (s^2/Hz)},
    {stage: figures})."""
    data = rundir / f"{tag}_tran.dat"
    data.unlink(missing_ok=True)
    ng(rundir / f"{tag}_tran.sp", tran_text.replace("DATA", str(data)))
    d = read_cols(data, 1 + len(held), 50)
    t = d[:, 0]
    v = {n: d[:, 1 + i] for i, n in enumerate(held)}
    points = []
    for node, edge in stages:
        c = measure.crossings(t, v[node], vdd / 2, edge)
        c = c[c > t_edge]
        if c.size == 0:
            fail(f"{tag}: {node} does not {edge} through vdd/2 after the timed edge")
        tc = float(c[0])
        i = int(np.searchsorted(t, tc))
        lo, hi = max(i - 2, 0), min(i + 2, t.size - 1)
        slope = abs(float((v[node][hi] - v[node][lo]) / (t[hi] - t[lo])))
        if not slope > 0:
            fail(f"{tag}: {node} has no slope at its crossing")
        points.append((node, tc, slope, {n: float(np.interp(tc, t, v[n])) for n in held}))
    lines = [noise_base, "* every held node by a noiseless source (values set per stage below)"]
    for k, n in enumerate(held):
        lines.append(f"Vh{k} {n} 0 dc {points[0][3][n]:.6f}")
    for j, (node, *_rest) in enumerate(points):
        lines.append(f"Hn{j} nout{j} 0 Vh{held.index(node)} 1")
    lines += ["Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0", ".options rshunt=1e12", ".control"]
    files, opfiles = [], []
    for j, (node, tc, slope, vals) in enumerate(points):
        f = rundir / f"{tag}_noise_{j}.dat"
        fo = rundir / f"{tag}_noise_{j}.op"
        for x in (f, fo):
            x.unlink(missing_ok=True)
        files.append(f)
        opfiles.append(fo)
        lines += [f"alter Vh{k} dc = {vals[n]:.6f}" for k, n in enumerate(held)]
        lines += ["op", f"print i(Vh{held.index(node)}) > {fo}",
                  f"noise v(nout{j}) Iin {NOISE_GRID}", f"setplot noise{2 * j + 1}",
                  f"wrdata {f} onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    ng(rundir / f"{tag}_noise.sp", "\n".join(lines) + "\n")
    var, figs = {}, {}
    fq = None
    for (node, tc, slope, _), f, fo in zip(points, files, opfiles):
        sp = np.loadtxt(f, ndmin=2) if f.is_file() else np.zeros((0, 2))
        m = re.search(r"=\s*([-+0-9.eE]+)", fo.read_text() if fo.is_file() else "")
        if sp.shape[0] < 10 or sp.shape[1] != 2 or not m:
            fail(f"{tag}: no noise spectrum or no current for {node}")
        fq = sp[:, 0]
        s_i = sp[:, 1] ** 2
        cur = abs(float(m.group(1)))
        if not cur > 0:
            fail(f"{tag}: no current charges {node} at its crossing")
        t_w = (vdd / 2) / slope
        s_w = float(interp_log(np.array([FREF / 2]), fq, s_i)[0])
        var[node] = s_w * t_w / (cur ** 2 * FREF) + (t_w / cur) ** 2 * np.maximum(s_i - s_w, 0.0)
        figs[node] = {"t_c": tc, "slope": slope, "i": cur, "c_eff": cur / slope, "t_w": t_w,
                      "s_i_w": s_w, "sigma_w": math.sqrt(s_w * t_w / (2 * cur ** 2))}
    return fq, var, figs


def dtc_jitter(header, netlist, rundir, vdd, code, rng=0):
    """The DTC's time noise at `code` (frozen_edge_noise): its four stages
    on the rising edge that it delays (x1 falls, the loaded node a rises,
    x3 falls, out rises), driven as in the dtc bench (a 40 ps source edge
    through 50 ohm and two inverters of the divider's output stage) and
    loaded by the flop and the PFD (their clock held low) and 5 fF of wire.
    Returns (frequencies, the time noise's variance density of one edge,
    figures by stage)."""
    bits = [(code >> k) & 1 for k in range(8)]
    dut = ["Vdtc vdtcs 0 {vdd}", "Rdtc vdtcs vdtc 1", "Vsup vsups 0 {vdd}", "Rsup vsups vsup 1",
           *[f"Vd{b} d{b} 0 {bits[b] * vdd:.4f}" for b in range(8)],
           *[f"Vr{b} r{b}s 0 {((rng >> b) & 1) * vdd:.4f}" for b in range(dtc_tb_inl.RANGE_BITS)],
           *[f"Rr{b} r{b}s r{b} 500" for b in range(dtc_tb_inl.RANGE_BITS)],
           "XDUT div out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdtc 0 rafin_dtc"]
    tran = [f"* model_tb: rafin_dtc at code {code}, one timed rising edge", f'.include "{header}"',
            f'.include "{netlist}"', *dut,
            f"Vin src 0 PULSE(0 {vdd:.4f} 0.49n 20p 20p 1.2n 4n)", "Rin src inp 50",
            "XD1n inb inp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "XD1p inb inp vsup vsup sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            "XD2n div inb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "XD2p div inb vsup vsup sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            "Cwinb inb 0 1f", "Cwdiv div 0 3f",
            "Vref ref 0 0", f"XSAFF ref out {' '.join(sign.TRIM_NETS)} q qb vsup 0 rafin_saff",
            *[f"Vt_{n} {n}s 0 {vdd * level:.4f}" for n, level in sign.trim_nets(32).items()],
            *[f"Rt_{n} {n}s {n} 500" for n in sign.TRIM_NETS], "Cq q 0 5f", "Cqb qb 0 5f",
            "XPFD ref out up upb dn dnb vsup 0 rafin_pfd", "Cup up 0 20f", "Cupb upb 0 20f",
            "Cdn dn 0 20f", "Cdnb dnb 0 20f", "Cwout out 0 5f",
            ".options method=trap rshunt=1e12", ".control", "set wr_singlescale", "set wr_vecnames",
            # to 1.65 ns: the mid code's output edge comes some 0.8 ns after
            # the input's (ss, code 128), and the input falls at 1.71 ns
            "tran 1p 1.65n 0 1p", "wrdata DATA " + " ".join(f"v({n})" for n in DTC_HELD),
            "quit", ".endc", ".end"]
    base = "\n".join([f"* model_tb: rafin_dtc at code {code}, held at its switching points",
                      f'.include "{header}"', f'.include "{netlist}"', *dut, "Cwout out 0 5f"])
    stages = [("xdut.x1", "fall"), ("xdut.a", "rise"), ("xdut.x3", "fall"), ("out", "rise")]
    return frozen_edge_noise(rundir, "model_dtc_jit", "\n".join(tran) + "\n", base, DTC_HELD, stages,
                             0.45e-9, vdd)


def pfd_jitter(header, netlist, rundir, vdd):
    """The PFD's time noise (frozen_edge_noise): ref and fb rise together
    (40 ps source edges through 50 ohm, the loop's wire loads) from the
    PFD's rest; the up path (y falls, its transmission gate's output falls,
    up rises) and the dn path alike. Each output carries the pump's
    steering switch (20 fF, as in the saff bench) and 2 fF of wire. The
    reset, which ends up and dn together, is left out: its noise moves both
    pulses' ends alike. Returns (frequencies, variance density of the
    up-minus-dn time, figures by stage)."""
    rest = " ".join(f"v({n})={x * vdd:.4f}" for n, x in PFD_REST.items())
    dut = ["Vddp vddps 0 {vdd}", "Rddp vddps vddp 1", "Xpfd ref fb up upb dn dnb vddp 0 rafin_pfd",
           *[f"C{n} {n} 0 22f" for n in ("up", "upb", "dn", "dnb")]]
    tran = ["* model_tb: rafin_pfd, ref and fb rise together", f'.include "{header}"',
            f'.include "{netlist}"', *dut,
            f"Vrs rs 0 PULSE(0 {vdd:.4f} 0.98n 40p 40p 2n 8n)", "Rref rs ref 50", "Cwr ref 0 15f",
            f"Vfs fs 0 PULSE(0 {vdd:.4f} 0.98n 40p 40p 2n 8n)", "Rfb fs fb 50", "Cwf fb 0 5f",
            f".nodeset {rest}", ".options method=trap rshunt=1e12", ".control", "set wr_singlescale",
            "set wr_vecnames", "tran 1p 1.6n 0 2p", "wrdata DATA " + " ".join(f"v({n})" for n in PFD_HELD),
            "quit", ".endc", ".end"]
    base = "\n".join(["* model_tb: rafin_pfd held at its switching points", f'.include "{header}"',
                      f'.include "{netlist}"', *dut])
    stages = [("xpfd.yu", "fall"), ("xpfd.yut", "fall"), ("up", "rise"),
              ("xpfd.yd", "fall"), ("xpfd.ydt", "fall"), ("dn", "rise")]
    return frozen_edge_noise(rundir, "model_pfd_jit", "\n".join(tran) + "\n", base, PFD_HELD, stages,
                             0.9e-9, vdd)


def time_noise_psd(var):
    """The one-sided PSD (s^2/Hz) of an edge's time noise: its stages'
    (frozen_edge_noise), which are independent, summed."""
    return sum(var.values())


# ================================================================ coil
def coil_inductance(header, netlist, rundir):
    """The differential inductance of rafin_coil (H): its cell alone, its
    centre tap and vss grounded, an AC current between p and n at 100 MHz
    (where its wire capacitors are 40 kohm against 2.5 ohm): L = Im(Z) / w."""
    out = rundir / "model_coil_ac.txt"
    out.unlink(missing_ok=True)
    text = "\n".join([
        "* model_tb: rafin_coil alone, differential impedance at 100 MHz", f'.include "{header}"',
        f'.include "{netlist}"', "Xcoil p n 0 0 rafin_coil", "Iac n p dc 0 ac 1", ".control",
        "ac lin 1 100meg 100meg", "let zr = real(v(p) - v(n))", "let zi = imag(v(p) - v(n))",
        f"print zr zi > {out}", "quit", ".endc", ".end"]) + "\n"
    ng(rundir / "model_coil_ac.sp", text)
    txt = out.read_text() if out.is_file() else ""
    m = re.search(r"\bzi\s*=\s*([-+0-9.eE]+)", txt)
    r = re.search(r"\bzr\s*=\s*([-+0-9.eE]+)", txt)
    if not (m and r):
        fail("coil: no impedance from its AC run")
    l_diff = float(m.group(1)) / (2 * math.pi * 100e6)
    if not 0.5e-9 < l_diff < 20e-9:
        fail(f"coil: {l_diff * 1e9:.3f} nH differential is not a coil of this VCO")
    return l_diff, float(r.group(1))


def vco_tail_diode(netlist):
    """rafin_vco's tail mirror diode as built (the device whose drain and
    gate are both on itail), its instance line with itail renamed ivco_ref,
    for the pump and bias decks that the VCO's reference loads."""
    body = subckt_text(netlist, "rafin_vco")
    for line in body.splitlines():
        w = line.split()
        if len(w) > 5 and w[0].lower().startswith("xm") and w[1].lower() == "itail" and w[2].lower() == "itail":
            return " ".join(["XMlv", "ivco_ref", "ivco_ref", *["0" if x.lower() == "vss" else x for x in w[3:]]])
    fail("rafin_vco: no diode-connected device on itail (the tail mirror's input)")


# ================================================================ the divider and the flop at the corner
def divider_at_corner(rundir):
    """The divider at this corner: a short run of the mmd ratio bench
    (benches/mmd_tb_ratio.py, its own deck and checks) with its sequence cut
    to the N = 28.7 pattern (MMD_SEQUENCE). Returns {"divides": bool,
    "why": text, "edge_s": {(carry before, carry after): the edge's phase
    against the tank (s), each the mean over its edges}, "spread_s",
    "resid_s": the largest edge's distance from its table entry, "seconds"}.
    The divider divides when the bench printed its figures with no ratio
    error and no runt; the edge table needs edges of all four kinds."""
    work = rundir / "mmd_short"
    work.mkdir(parents=True, exist_ok=True)
    code = ("import sys; sys.path.insert(0, 'benches'); import mmd_tb_ratio as m; "
            f"m.SEQUENCE = {MMD_SEQUENCE!r}; m.main()")
    envv = dict(os.environ, SIGNOFF_DIR=str(work))
    t0 = time.monotonic()
    proc = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=envv, capture_output=True, text=True)
    seconds = time.monotonic() - t0
    add_seconds(seconds)
    (work / "mmd_short.log").write_text(proc.stdout + "\n--- stderr\n" + proc.stderr)
    figs = dict((k, float(v)) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", proc.stdout, re.M))
    res = {"seconds": seconds, "divides": False, "why": "", "edge_s": None, "spread_s": float("nan"),
           "resid_s": float("nan"), "figs": figs}
    if "ratio_errors" not in figs or "runts" not in figs:
        tail = (proc.stderr.strip().splitlines() or ["no output"])[-1]
        res["why"] = f"the divider run gave no figures ({tail[:200]})"
        return res
    # an interval off its ratio by more than the bench's 0.02 input periods
    # but by less than a quarter period is the ratio-dependent edge (which
    # frac_spur takes), not a wrong ratio
    off = [(float(x), int(r)) for x, r in re.findall(
        r"interval from rising edge \d+ \([^)]*\): ([-+0-9.eE]+) input periods, the contract gives (\d+)",
        proc.stderr)]
    wrong = [x for x, r in off if abs(x - r) >= MMD_WRONG_RATIO]
    if wrong or figs["runts"] > 0 or len(off) != int(figs["ratio_errors"]):
        res["why"] = (f"{len(wrong)} of {int(figs.get('intervals', 0))} intervals divide by another ratio "
                      f"(off by {MMD_WRONG_RATIO} input periods or more), {int(figs['runts'])} runts")
        return res
    res["edge_moved"] = len(off)
    res["divides"] = True
    res["spread_s"] = figs.get("edge_spread_ps", float("nan")) * 1e-12
    t_in = 1 / 3.5875e9
    edges = [(int(b), int(a), float(ph) * 1e-12) for b, a, ph in re.findall(
        r"interval before (\d+), after (\d+): phase ([-+0-9.eE]+) ps", proc.stderr)]
    n_int = min((b for b, _, _ in edges), default=28)
    tab = {}
    if edges:
        ref = edges[0][2]
        rel = [(b - n_int, a - n_int, (ph - ref + t_in / 2) % t_in - t_in / 2) for b, a, ph in edges]
        for key in [(0, 0), (0, 1), (1, 0), (1, 1)]:
            x = [p for b, a, p in rel if (b, a) == key]
            if x:
                tab[key] = float(np.mean(x))
        if len(tab) == 4:
            res["resid_s"] = max(abs(p - tab[(b, a)]) for b, a, p in rel if (b, a) in tab)
            m_ = np.mean(list(tab.values()))
            res["edge_s"] = {k: v - m_ for k, v in tab.items()}
    if res["edge_s"] is None:
        res["why"] = f"the divider run's edges do not hold all four carry histories ({sorted(tab)})"
    return res


# The flop's sign runs end SAFF_SIGN_HOLD after the later edge of their
# second pair (the saff bench's run to 16.9 ns, 0.1 ns before a third edge,
# goes on 7.9 ns past it): the decision is read over the record's last
# 0.9 ns, from 1.5 ns after that edge (as the saff bench reads it) to just
# before the feedback falls (2.5 ns after its rise). The record up to the
# end is the saff bench's own (the same deck, steps and sources; the run
# only stops sooner), so the pin offsets, the grants and the decisions are
# the same; what the shorter run leaves out is the saff bench's check that
# q holds through the feedback's fall and the clock's low half, which the
# saff bench itself makes at every corner. Model bench, schematic, the
# runs to 17 ns (2026-12-21, tt 06:24-06:32, ss 06:24-06:32 UTC) against
# these (tt 06:49-06:57, ss 06:49-06:57 UTC): the same decisions, flip
# (+0.059, +0.185 ps), PFD-and-pump zero (+0.890, +1.553 ps) and
# saff_offset (-0.830677, -1.36801 ps) at tt and ss, to every printed
# digit. The run at -0.004 ps (tt), its two decks rerun alone with rusage
# (07:05 UTC): 3471 to 2335 points, 7767 to 5315 Newton iterations, 6.98
# to 5.17 s; in the benches on a machine at load 9-11 the sign runs took
# 21.8 / 20.1 s (tt) and 30.3 / 26.6 s (ss), the load's spread as large.
SAFF_SIGN_HOLD = 2.4e-9


def saff_short_bench(sf):
    """sf.Bench (benches/saff_tb_resolve.py) whose sign runs (the runs
    without the pump) end SAFF_SIGN_HOLD after their last edge; the pump's
    runs (the PFD's zero) are the saff bench's, whole."""

    class ShortSign(sf.Bench):
        def simulate(self, name, ref_edges, fb_edges, t_stop, with_pump=False):
            if not with_pump:
                t_stop = min(t_stop, max(max(ref_edges), max(fb_edges)) + SAFF_SIGN_HOLD)
            return super().simulate(name, ref_edges, fb_edges, t_stop, with_pump)

    return ShortSign


def flop_offset(rundir):
    """The flop's zero against the PFD-and-pump zero at this corner (s), with
    the saff bench's functions (benches/saff_tb_resolve.py) reduced as for
    its mismatch samples: the flip point to the cell of SAFF_BISECT
    bisections of the +-1 ps bracket (2 ps / 2^SAFF_BISECT; flip_walk from
    SAFF_GUESS_CELL, see there) and the PFD's zero from its two
    +-3 ps runs with the real pump. Returns (offset, flip, pfd zero, the
    bracket's width) in s."""
    import saff_tb_resolve as sf
    b = saff_short_bench(sf)()
    b.dir = rundir / "saff_short"
    b.dir.mkdir(parents=True, exist_ok=True)
    a_pin, c_pin = flip_walk(b, sf, SAFF_BISECT, SAFF_GUESS_CELL)
    zero, _, _, _ = sf.pfd_zero(b, sf.SAMPLE_PFD_OFFSETS)
    add_seconds(b.seconds)
    flip = 0.5 * (a_pin + c_pin)
    return flip - zero * 1e-12, flip, zero * 1e-12, abs(c_pin - a_pin)


def bisection_grid(lo, hi, bisections):
    """The offsets that `bisections` bisections of [lo, hi] can reach, as
    sign.bisect_flip computes them (each the midpoint of its two
    neighbours one level up): {index 0..2^bisections: offset}."""
    n = 2 ** int(bisections)
    pts = {0: lo, n: hi}
    step = n
    while step > 1:
        for j in range(step // 2, n, step):
            pts[j] = 0.5 * (pts[j - step // 2] + pts[j + step // 2])
        step //= 2
    return pts


def walk_cell(read, pts, guess):
    """The cell j (pts[j] reads 1, pts[j + 1] reads 0) of a decision that is
    monotonic in the offset (1 below the flip, 0 above), found from the
    cell `guess` one cell at a time: returns j, or None when the walk leaves
    the grid (its ends no bracket)."""
    n = max(pts)
    j = int(guess)
    while 0 <= j < n:
        if read(pts[j]) == 0:
            j -= 1        # the flip lies below this cell
        elif read(pts[j + 1]) == 1:
            j += 1        # the flip lies above it
        else:
            return j
    return None


# The run that sets the source-to-pin shift ends SAFF_SHIFT_TAIL after its
# second pair's later source edge: the pin edges cross vdd/2 within 0.1 ns
# of their sources' (40 ps edges through 50 ohm into the loads). Model
# bench, schematic, the shift from the whole first sign run (2026-12-21, tt
# and ss 06:49-06:57 UTC, the sign runs already ended by SAFF_SIGN_HOLD)
# against this run to 9.3 ns (tt 06:59-07:08, ss 06:59-07:08 UTC): every
# printed figure the same, the flip, the PFD-and-pump zero and
# saff_offset with it. Newton iterations of the sign runs at tt (each deck
# rerun alone with rusage, 07:05 UTC): 7715 and 7767 a run to 17 ns, 5315
# to 11.4 ns, 4283 for this run: 23.2k to 14.9k for the three runs.
SAFF_SHIFT_TAIL = 0.3e-9


def saff_shift(b, sf, toff_src):
    """b.shift (pin offset minus source offset, s) as the saff bench's first
    sign run at source offset toff_src sets it (Bench.sign_run: the same
    deck, an opposite pair then the pair at toff_src), the run ended
    SAFF_SHIFT_TAIL after the second pair's later source edge: the shift
    reads only that pair's pin edges, and the record up to them is the
    whole run's. Returns the shift."""
    first = sf.OPPOSITE if toff_src < 0 else -sf.OPPOSITE
    ref = [sf.T_FIRST, sf.T_FIRST + sf.T_PER]
    fb = [sf.T_FIRST + first, sf.T_FIRST + sf.T_PER + toff_src]
    t, w = b.simulate(f"shift{b.runs:02d}", ref, fb, max(ref[-1], fb[-1]) + SAFF_SHIFT_TAIL)
    off, _ = b.pin_offset(t, w, 1)
    b.shift = off - toff_src
    return b.shift


def flip_walk(b, sf, bisections, guess):
    """The flop's flip point to the cell of `bisections` bisections of the
    saff bench's +-1 ps (pin) bracket, by walk_cell from the cell `guess`;
    the sign runs are the saff bench's (b.sign_run, each offset run once).
    Returns (a_pin, c_pin) in s; falls back to sf.flip_point when the walk
    leaves the +-1 ps bracket."""
    seen = {}

    def read(toff_src):
        if toff_src not in seen:
            d, off, _, _, _ = b.sign_run(toff_src)
            seen[toff_src] = (d, off)
        return seen[toff_src][0]

    if b.shift is None:
        # the saff bench's first run (at -1 ps) sets the shift of source to
        # pin offset; its decision is read by nothing here
        saff_shift(b, sf, -1e-12)
    pts = bisection_grid(b.source_for(-1e-12), b.source_for(1e-12), bisections)
    j = walk_cell(read, pts, guess)
    if j is None:
        a_pin, c_pin, _ = sf.flip_point(b, bisections, {})
        return a_pin, c_pin
    return seen[pts[j]][1], seen[pts[j + 1]][1]


# ================================================================ frac_spur's sweep and the mismatch INL
def spur_points():
    """The N of frac_spur's sweep (see N_SWEEP and SPUR_*): N_SWEEP's
    non-integer points, and about each p/q (q = 1..SPUR_Q, p/q in lowest
    terms, inside 28.4..29.6) the N whose q-th line sits at SPUR_PER_DEC[q]
    offsets a decade from SPUR_FM_LO to SPUR_FM_HI, on both sides, each
    fractional word a multiple of SPUR_WORD_STEP. Returns the sorted N and
    {q: [the offsets (Hz) of the near-integer points, q = 1 only]}."""
    ns = set()
    for n in N_SWEEP:  # on the word grid too
        fw = int(round((n % 1) * 2 ** 20 / SPUR_WORD_STEP)) * SPUR_WORD_STEP
        x = math.floor(n) + fw / 2 ** 20
        x += SPUR_WORD_STEP / 2 ** 20 if x < 28.4 else (-SPUR_WORD_STEP / 2 ** 20 if x > 29.6 else 0.0)
        if 0 < fw < 2 ** 20:
            ns.add(round(x, 9))
    near_int = []
    for q in range(1, SPUR_Q + 1):
        dec = math.log10(SPUR_FM_HI / SPUR_FM_LO)
        fms = np.logspace(math.log10(SPUR_FM_LO), math.log10(SPUR_FM_HI), int(round(SPUR_PER_DEC[q] * dec)) + 1)
        for p_ in range(int(28.4 * q), int(29.6 * q) + 1):
            c = p_ / q
            if math.gcd(p_, q) != 1 or not 28.4 <= c <= 29.6:
                continue
            for fm in fms:
                for side in (+1, -1):
                    n = c + side * fm / (q * FREF)
                    base = math.floor(n)
                    fw = int(round((n - base) * 2 ** 20 / SPUR_WORD_STEP)) * SPUR_WORD_STEP
                    if fw <= 0 or fw >= 2 ** 20:
                        continue
                    n = base + fw / 2 ** 20
                    if 28.4 <= n <= 29.6:
                        ns.add(round(n, 9))
                        if q == 1:
                            near_int.append(abs(n - c) * FREF)
    return sorted(ns), sorted(set(round(x, 3) for x in near_int))


def spur_grid(p_loop):
    """frac_spur's N and a note of the near-integer points' spacing against
    the closed loop |H| (p_loop: the loop at N = 29): the offsets' ratio,
    |H|'s peak and the grid point nearest it, the largest change of |H|
    between neighbouring points, and by how much |H| at the geometric middle
    of two neighbours exceeds both (a peak between points would show
    there)."""
    ns, fm = spur_points()
    fm = np.array(fm)
    h = 20 * np.log10(np.abs(model.closed_loop(fm, p_loop)))
    mid = np.sqrt(fm[:-1] * fm[1:])
    hm = 20 * np.log10(np.abs(model.closed_loop(mid, p_loop)))
    excess = float(np.max(hm - np.maximum(h[:-1], h[1:])))
    fine = np.logspace(math.log10(fm[0]), math.log10(fm[-1]), 20000)
    hf = 20 * np.log10(np.abs(model.closed_loop(fine, p_loop)))
    k = int(np.argmax(hf))
    j = int(np.argmin(np.abs(np.log(fm / fine[k]))))
    info = (f"# frac spur sweep: {len(ns)} N; near integer N the spur's offset runs {fm[0]/1e3:.1f} kHz-"
            f"{fm[-1]/1e6:.2f} MHz in {fm.size} points (ratio {np.exp(np.mean(np.diff(np.log(fm)))):.3f}, "
            f"largest {np.exp(np.max(np.diff(np.log(fm)))):.3f}); closed loop at N = 29: |H| peaks "
            f"{hf[k]:+.3f} dB at {fine[k]/1e6:.3f} MHz, the nearest point {fm[j]/1e6:.3f} MHz reads "
            f"{h[j]:+.3f} dB; |H| moves at most {np.max(np.abs(np.diff(h))):.3f} dB between neighbouring points, "
            f"and no geometric middle exceeds both its neighbours by more than {max(excess, 0.0):.4f} dB "
            f"(so no peak of |H| falls between points); about p/2, p/3, p/4: the q-th line, "
            + ", ".join(f"q = {q}: {SPUR_PER_DEC[q]} a decade" for q in range(2, SPUR_Q + 1)))
    return ns, info


def read_inl_samples(path=INL_SAMPLES):
    """The case file of the DTC's mismatch samples (make_dtc_inl_samples.py):
    (nominal, [each sample]), each curve (its first code, its delays (s)
    over consecutive codes from there). A row a code 0..255 in order, a
    cell empty where that curve has no delay. A missing, garbled or short
    file, or a curve with a gap, ends the bench."""
    try:
        lines = [x for x in Path(path).read_text().splitlines() if x and not x.startswith("#")]
    except OSError as exc:
        fail(f"the DTC's mismatch samples: cannot read {path}: {exc}")
    head = lines[0].split(",")
    if head[:2] != ["code", "nominal_ps"] or len(head) != 18:
        fail(f"{path}: not the columns code, nominal_ps and 16 samples")
    cols = [{} for _ in head[1:]]
    for i, line in enumerate(lines[1:]):
        w = line.split(",")
        try:
            ok = len(w) == len(head) and int(w[0]) == i
        except ValueError:
            ok = False
        if not ok:
            fail(f"{path}: line of code {i} is garbled")
        for c, x in zip(cols, w[1:]):
            if x:
                try:
                    c[i] = float(x) * 1e-12
                except ValueError:
                    fail(f"{path}: code {i}: {x!r} is not a delay")
    out = []
    for j, c in enumerate(cols):
        codes = sorted(c)
        if len(codes) < 64 or codes != list(range(codes[0], codes[0] + len(codes))):
            fail(f"{path}: curve {head[j + 1]} has fewer than 64 consecutive codes")
        d = np.array([c[k] for k in codes])
        if not np.all(np.isfinite(d)):
            fail(f"{path}: curve {head[j + 1]} is not finite")
        out.append((codes[0], d))
    return out[0], out[1:]


def inl_worst_delays(d256, first, last):
    """This corner's delays with the mismatch part of the worst of the 16
    samples (the largest INL about its best line over the 282 ps about C0,
    as the dtc bench reads it, rafin.measure.inl_centred) put on them: d +
    (INL_sample - INL_nominal) over the codes that both curves and this
    corner's measured codes first..last hold (each INL about its own
    least-squares line over those codes), nothing added outside them.
    Returns (delays, note)."""
    (n_first, nominal), samples = read_inl_samples()
    try:
        inls = [measure.inl_centred(d_, f_, model.DTC_MID, 282e-12)["inl_s"] for f_, d_ in samples]
    except ValueError as exc:
        fail(f"the DTC's mismatch samples do not hold 282 ps about the mid code: {exc}")
    k = int(np.argmax(inls))
    s_first, sample = samples[k]
    lo = max(n_first, s_first, first)
    hi = min(n_first + nominal.size, s_first + sample.size, last + 1) - 1
    if hi - lo < 3:
        fail(f"the DTC's mismatch sample {k + 1} and the nominal curve share no codes with {first}..{last}")
    nom = nominal[lo - n_first:hi - n_first + 1]
    smp = sample[lo - s_first:hi - s_first + 1]
    mis = model.inl_curve(smp, smp.size - 1)[0] - model.inl_curve(nom, nom.size - 1)[0]
    out = np.array(d256, dtype=float)
    out[lo:hi + 1] += mis
    note = (f"sample {k + 1} of the case file at tt, INL {inls[k]*1e12:.3f} ps; its mismatch part "
            f"{np.max(np.abs(mis))*1e12:.3f} ps at most over codes {lo}..{hi}")
    return out, note


# ================================================================ model
def ref_l(f):
    """The reference's L(f) (1/Hz), the stated assumption."""
    floor = 10 ** (REF_L_FLOOR / 10)
    return floor * (1 + REF_L_CORNER_HZ / f)


def interp_log(fq, f, s):
    return np.exp(np.interp(np.log(fq), np.log(f), np.log(np.maximum(s, 1e-300))))


# ================================================================ the LMS, frac_spur and the convergence time
def frac_word(n):
    """N's 20-bit fractional word, as the register takes it."""
    return int(round((n % 1) * 2 ** 20)) % 2 ** 20


def near_points(ns):
    """The N of a sweep within SPUR_NEAR_HZ of their nearest integer (the
    spur's offset from it below 2 MHz), both sides."""
    return [n for n in ns if 0 < abs(n - round(n)) * FREF < SPUR_NEAR_HZ]


def lms_spur(params, fmid, d256, d_inl_worst, lsb, offset_s, noise_s, edge_s, rundir, corner):
    """The model's LMS runs (model.lms_run: rafin_lms, rafin_trim and
    rafin_accum tick by tick, in the loop) and what the bench takes from
    them:
      - at N = 29.25 from +-30 % (lms_event_*), with the measured flop
        offset trimmed and untrimmed and 3 sigma away;
      - frac_spur's sweep (spur_points): every N first with the ratio of the
        LMS's converged gain at 29.25 and the optimum; then the LMS run at
        every near-integer N of the sweep (near_points; NEAR channels with
        the calibration rule, model.lms_cal_run) and at the SPUR_LMS_CAND
        worst other N of each first pass, from +-30 %, each with its own
        converged gains; frac_spur is the worst of all those, beside it the
        worst mismatch sample's INL and the flop's offset 3 sigma away (at
        the same near-integer points and at today's candidates), the trim
        held through the acquisition gear and no trim (at the candidates);
      - the convergence time around N = 29 (CONV_OFFSETS_HZ, both signs):
        from the LMS's start (the calibration's start for a NEAR channel) to
        within 2 % and 0.5 % of the optimum Tvco / LSB for good, worst of
        +-30 %, written to model_lms_convergence.csv.
    params(band, n): the loop at a band and N; fmid: each band's frequency
    at 0.6 V; edge_s: the divider's edge table (None: the divider does not
    divide here, no spur). Returns a dict of the figures (lms_spur_lines
    prints them)."""
    n_ticks = int(LMS_T_US * 1e-6 * FREF)
    mu = model.lms_mu(LMS_STEP)
    mu_fine = model.lms_mu(LMS_STEP_FINE)
    dls = {"nom": d256, "inl": d_inl_worst}
    R = {"spur_ok": edge_s is not None}

    def band_of(n):
        return int(np.argmin(np.abs(fmid - n * FREF)))

    def kid(n):
        return 1 / (n * FREF) / lsb

    def run_kw(offset, trim_step, shifts, seed):
        return dict(offset_s=offset, noise_s=noise_s, seed=seed, trim_step_s=trim_step, trim_shifts=shifts,
                    mu_fine=mu_fine, gear_ticks=LMS_GEAR, iir_shift=LMS_IIR)

    def summary(sgn, k_tr, kid_n, trim, k_pre=None):
        final = float(np.mean(k_tr[-n_ticks // 2:]))
        return {"start": 30 * sgn, "ratio": final / kid_n, "err_final": model.lms_error_pct(k_tr, final, n_ticks - 1),
                "err_opt": 100 * (final / kid_n - 1), "trim": trim,
                "trace": None if k_pre is None else (k_pre, k_tr)}

    def lms_pair(offset, trim_step, n=LMS_N, dl="nom", seed=2, shifts=TRIM_SHIFTS, keep=False):
        """The LMS at N (not NEAR) from +30 % and -30 % of the optimum
        Tvco / LSB, 2 x 150 us: per start (final gain / optimum, its error
        150 us on against its final (%), its final against the optimum (%),
        the trim code at the end)."""
        p_n = params(band_of(n), n)
        tv = 1 / (n * FREF)
        fw = frac_word(n)
        out = []
        for sgn in (+1, -1):
            end = {}
            k_tr, _ = model.lms_run(p_n, dls[dl], fw, kid(n) * (1 + 0.3 * sgn), mu, 2 * n_ticks, tv, end=end,
                                    **run_kw(offset, trim_step, shifts, seed))
            out.append(summary(sgn, k_tr, kid(n), end["trim_code"], np.zeros(0) if keep else None))
        return out

    cal_s = [0.0, 0]  # the NEAR runs' seconds (calibration and target) and their count

    def near_pair(offset, trim_step, n, dl="nom", seed=2, shifts=TRIM_SHIFTS, keep=False):
        """The LMS at a NEAR N with the calibration rule (model.lms_cal_run):
        from +-30 % of the optimum at the nearest integer M, N's word at the
        first tick, then CAL_TICKS updates at the calibration word (the loop
        of M's band at N_cal = M - 1/8 on both sides; the regressor the
        centred residue from the second of them, as rafin_lms's centred in
        CAL), the LMS and the trim held CAL_HOLD_TICKS
        ticks, the last loading the scaled gain, then N's word in the
        tracking gear for 2 x 150 us, the trim's state carried, the loop
        restarted at rest at the switch. One calibration per N, start and
        variant: the accumulator's step of N's own word at the LMS's first
        tick shifts every later residue of the calibration by that word, so
        the calibration depends on N."""
        fw = frac_word(n)
        m = int(round(n))
        f_cal = model.cal_word(fw)
        n_cal = math.floor(n) + model.cal_nint_step(fw) + f_cal / 2 ** 20
        if abs(n_cal - (m - 0.125)) > 1e-12:
            fail(f"the calibration of N = {n} is not 1/8 below {m}")
        p_cal = params(band_of(m), n_cal)
        p_n = params(band_of(n), n)
        tv = 1 / (n * FREF)
        out = []
        for sgn in (+1, -1):
            t0 = time.monotonic()
            end = {}
            k_cal, k_hold, k_t, _, _ = model.lms_cal_run(p_cal, p_n, dls[dl], fw, kid(m) * (1 + 0.3 * sgn), mu,
                                                         2 * n_ticks, tv, end=end,
                                                         **run_kw(offset, trim_step, shifts, seed))
            cal_s[0] += time.monotonic() - t0
            cal_s[1] += 1
            out.append(summary(sgn, k_t, kid(n), end["trim_code"],
                               np.concatenate((k_cal, k_hold)) if keep else None))
        return out

    pairs = {}

    def gain_pair(offset, trim_step, n, dl="nom", shifts=TRIM_SHIFTS, keep=False):
        """lms_pair or near_pair by the calibration rule's NEAR, once per
        point and variant."""
        key = (offset, trim_step, n, dl, shifts, keep)
        if key not in pairs:
            run = near_pair if model.near_integer(frac_word(n)) else lms_pair
            pairs[key] = run(offset, trim_step, n=n, dl=dl, shifts=shifts, keep=keep)
        return pairs[key]

    # ---- LMS at N = 29.25
    t_lms = time.monotonic()
    R["lms_nom"] = lms_pair(offset_s, TRIM_STEP_S)
    R["lms_untrim"] = lms_pair(offset_s, 0.0)
    R["off3"] = off3 = {sgn: offset_s + sgn * 3 * SAFF_SIGMA_S for sgn in (+1, -1)}
    R["lms_3s"] = {sgn: lms_pair(o, TRIM_STEP_S) for sgn, o in off3.items()}
    R["lms_s"] = time.monotonic() - t_lms
    R["lms_event"] = max(r["err_final"] for r in R["lms_nom"])
    R["lms_event_opt"] = max(abs(r["err_opt"]) for r in R["lms_nom"])

    # ---- frac_spur
    ns_sweep, R["grid_info"] = spur_grid(params(band_of(29.0), 29.0))
    R["ns_sweep"] = ns_sweep
    at_n = {}

    def spur_at(n, dl, ratios):
        """The worst spur at N over the gain ratios: (level, N, offset, ratio)."""
        if n not in at_n:
            p = params(band_of(n), n)
            fw = frac_word(n)
            period = 2 ** 20 // math.gcd(fw, 2 ** 20)
            r = model.residues(fw, period)
            at_n.clear()  # one N at a time (the sweep's order)
            at_n[n] = (p, period, r, model.divider_edge_errors(r, edge_s), model.closed_loop_peak(p))
        p, period, r, e_div, h_max = at_n[n]
        tv = 1 / (n * FREF)
        best = (-np.inf, n, None, None)
        # each ratio once (the two LMS starts often converge to the same
        # gain: its spur computed twice gave the same level twice)
        for q in dict.fromkeys(ratios):
            # the logic's gain stops at its register's top (rafin_lms: 2^24 - 1
            # in Q8.16), where the LMS's run may have pushed it
            e = model.dtc_edge_errors(dls[dl], min(tv / lsb * q, GAIN_MAX_CODES), r, tv) + e_div
            lvl, fm = model.worst_spur(e, p, period, h_max=h_max)
            if lvl > best[0]:
                best = (lvl, n, fm, q)
        return best

    def own_gain(ns, dl, offset, shifts=TRIM_SHIFTS, trim_step=TRIM_STEP_S):
        """The worst over the N given, each with the LMS run at it."""
        worst = (-np.inf, None, None, None)
        for n in ns:
            res_n = gain_pair(offset, trim_step, n, dl=dl, shifts=shifts)
            worst = max(worst, spur_at(n, dl, [r["ratio"] for r in res_n]), key=lambda x: x[0])
        return worst

    def top(rows, k):
        return [r[1] for r in sorted(rows, key=lambda x: -x[0])[:k]]

    t_spur = time.monotonic()
    near = near_points(ns_sweep)
    R["near"] = near
    if R["spur_ok"]:
        ratios_nom = [r["ratio"] for r in R["lms_nom"]]
        rows = {k: [] for k in ("nom", "ideal", "inl", "inl_ideal")}
        for n in ns_sweep:
            rows["nom"].append(spur_at(n, "nom", ratios_nom))
            rows["ideal"].append(spur_at(n, "nom", [1.0]))
            rows["inl"].append(spur_at(n, "inl", ratios_nom))
            rows["inl_ideal"].append(spur_at(n, "inl", [1.0]))
        R["sweep_s"] = time.monotonic() - t_spur
        R["spur_lms29"] = max(rows["nom"], key=lambda x: x[0])
        R["spur_ideal"] = max(rows["ideal"], key=lambda x: x[0])
        # the candidates among the points that are not near an integer (those
        # all get their own LMS runs below)
        other = {k: [r for r in v if r[1] not in set(near)] for k, v in rows.items()}
        cands = list(dict.fromkeys(top(other["nom"], SPUR_LMS_CAND) + top(other["ideal"], SPUR_LMS_CAND)))
        cands_inl = list(dict.fromkeys(cands + top(other["inl"], SPUR_LMS_CAND)
                                       + top(other["inl_ideal"], SPUR_LMS_CAND)))
        R["cands"], R["cands_inl"] = cands, cands_inl
        t_near = time.monotonic()
        R["spur_near"] = own_gain(near, "nom", offset_s)
        R["near_s"] = time.monotonic() - t_near
        R["spur_cands"] = own_gain(cands, "nom", offset_s)
        R["spur_nom"] = max(R["spur_near"], R["spur_cands"], key=lambda x: x[0])
        R["spur_inl_near"] = own_gain(near, "inl", offset_s)
        R["spur_inl"] = max(R["spur_inl_near"], own_gain(cands_inl, "inl", offset_s), key=lambda x: x[0])
        R["spur_3s_near"] = max((own_gain(near, "nom", o) for o in off3.values()), key=lambda x: x[0])
        R["spur_3s"] = max([R["spur_3s_near"]] + [own_gain(cands[:2] + top(other["ideal"], 1), "nom", o)
                                                  for o in off3.values()], key=lambda x: x[0])
        # beside: the trim held through the LMS's acquisition gear (counting
        # only in its tracking gear), and no trim (the flop's dead zone)
        R["spur_hold"] = own_gain(cands, "nom", offset_s, shifts=(None, TRIM_SHIFTS[1]))
        R["spur_notrim"] = own_gain(cands, "nom", offset_s, trim_step=0.0)
        # the near-integer points, each: (offset, level, ratios of the two starts)
        R["near_rows"] = []
        for n in near:
            res_n = gain_pair(offset_s, TRIM_STEP_S, n)
            R["near_rows"].append((n, spur_at(n, "nom", [r["ratio"] for r in res_n]), res_n))
    R["spur_s"] = time.monotonic() - t_spur
    R["cal_s"], R["cal_runs"] = cal_s

    # ---- the convergence time against the fractional offset, around 29
    t_conv = time.monotonic()
    conv = []
    for off in CONV_OFFSETS_HZ:
        for side in (+1, -1):
            n = 29.0 + side * off / FREF
            fw = frac_word(n)
            n = math.floor(n) + fw / 2 ** 20  # the register's N
            near_n = model.near_integer(fw)
            res_n = gain_pair(offset_s, TRIM_STEP_S, n, keep=True)
            row = {"off_hz": side * off, "n": n, "word": fw, "near": near_n,
                   "run_us": (2 * n_ticks + (model.CAL_TICKS + model.CAL_HOLD_TICKS if near_n else 0))
                   / FREF * 1e6}
            for bound, name in ((0.02, "t2_us"), (0.005, "t05_us")):
                ts = []
                for r in res_n:
                    k_all = np.concatenate(r["trace"])
                    t = model.settle_time(k_all, kid(n), bound, 1 / FREF)
                    ts.append(None if t is None else t * 1e6)
                row[name] = None if None in ts else max(ts)
            row["final_pct"] = [r["err_opt"] for r in res_n]
            conv.append(row)
    R["conv"] = conv
    R["conv_s"] = time.monotonic() - t_conv
    with open(rundir / "model_lms_convergence.csv", "w") as fh:
        fh.write(f"# model_tb, corner {corner}, model (the LMS's event model, lms_run, on this corner's "
                 "schematic block figures): the time from the LMS's start (the calibration's start where NEAR) "
                 "until the gain register stays within 2 % and 0.5 % of Tvco / LSB to the run's end, worst of "
                 "a +30 % and a -30 % start; empty: not within the bound at the run's end\n")
        fh.write("offset_hz,n,frac_word,near,run_us,t_2pct_us,t_0p5pct_us,final_plus30_pct,final_minus30_pct\n")
        for r in conv:
            fh.write(f"{r['off_hz']:.0f},{r['n']:.9f},{r['word']},{int(r['near'])},{r['run_us']:.2f},"
                     + ("" if r["t2_us"] is None else f"{r['t2_us']:.3f}") + ","
                     + ("" if r["t05_us"] is None else f"{r['t05_us']:.3f}") + ","
                     + f"{r['final_pct'][0]:+.4f},{r['final_pct'][1]:+.4f}\n")
    return R


def lms_spur_lines(R, inl_worst_note):
    """The comment lines of lms_spur's figures."""
    out = [f"# trim: step {TRIM_STEP_S*1e12:.4f} ps a code (the saff bench's at this corner), 6 bits, count to "
           f"+-{2**TRIM_SHIFTS[0]} while the LMS is in its acquisition gear ({LMS_GEAR} updates), "
           f"+-{2**TRIM_SHIFTS[1]} in its tracking gear (rafin_trim)"]
    for label, res in (("measured offset, trimmed", R["lms_nom"]), ("measured offset, untrimmed", R["lms_untrim"]),
                       *((f"offset {R['off3'][s_]*1e12:+.2f} ps (3 sigma), trimmed", R["lms_3s"][s_])
                         for s_ in (+1, -1))):
        out.append(f"# event-model LMS, {label}: " + "; ".join(
            f"from {r['start']:+d} %: {r['err_final']:.3f} % off its final after {LMS_T_US:.0f} us, final "
            f"{r['err_opt']:+.3f} % from the optimum, trim code {r['trim']}" for r in res))
    out.append(f"# event-model LMS runs: {R['lms_s']:.1f} s")
    out.append(R["grid_info"])

    def sp_text(sp):
        return (f"{sp[0]:.2f} dBc at N = {sp[1]:.6f} ({sp[2]/1e6:.4f} MHz), gain {100*(sp[3]-1):+.3f} % "
                "from the optimum")

    if R["spur_ok"]:
        near = R["near"]
        out.append(f"# frac spur, the LMS run at each of the {len(near)} near-integer N of the sweep (offsets "
                   f"{min(abs(n - round(n)) for n in near) * FREF / 1e3:.1f} kHz-"
                   f"{max(abs(n - round(n)) for n in near) * FREF / 1e6:.3f} MHz from 29, both sides; NEAR ones with "
                   f"the calibration rule: N's word at the LMS's first tick, then {model.CAL_TICKS} updates at "
                   "N = 28.875 (1/8 below 29, on both sides) from +-30 % of the optimum at 29, the regressor "
                   "the centred residue from the second of them, the LMS and the trim held "
                   f"{model.CAL_HOLD_TICKS} ticks, the last loading the gain scaled to N, then {2 * LMS_T_US:.0f} us "
                   "at N in the tracking gear, the trim's state carried, the loop restarted at rest at the switch; "
                   f"one calibration a point, start and variant: {R['cal_runs']} NEAR runs, {R['cal_s']:.1f} s) "
                   "and at the first "
                   f"pass's worst other N: {', '.join(f'{x:.6f}' for x in R['cands'])} (worst sample's INL: "
                   f"{', '.join(f'{x:.6f}' for x in R['cands_inl'])})")
        out.append("# frac spur at the near-integer N (measured offset, trimmed; N, offset, level, the two starts' "
                   "final gain from the optimum): " + "; ".join(
                       f"{n:.6f} {(n - round(n)) * FREF / 1e3:+.1f} kHz {sp[0]:.2f} dBc "
                       f"({res[0]['err_opt']:+.3f} / {res[1]['err_opt']:+.3f} %)" for n, sp, res in R["near_rows"]))
        for label, sp in (("the LMS converged at that N, measured offset, trimmed", R["spur_nom"]),
                          ("the same, near-integer N only", R["spur_near"]),
                          ("the same, the first pass's worst other N only", R["spur_cands"]),
                          ("worst sample's INL (" + inl_worst_note + "), near-integer N and the candidates",
                           R["spur_inl"]),
                          ("worst sample's INL, near-integer N only", R["spur_inl_near"]),
                          ("3-sigma offset, near-integer N and the candidates", R["spur_3s"]),
                          ("3-sigma offset, near-integer N only", R["spur_3s_near"]),
                          ("the trim held through the LMS's acquisition gear (the candidates)", R["spur_hold"]),
                          ("no trim (the measured offset's dead zone; the candidates)", R["spur_notrim"]),
                          ("first pass, every N with the LMS's gains at N = 29.25", R["spur_lms29"]),
                          ("first pass, the optimum gain", R["spur_ideal"])):
            out.append(f"# frac spur, {label}: {sp_text(sp)}")
        out.append(f"# frac spur: first pass {len(R['ns_sweep'])} N x 4 curves {R['sweep_s']:.1f} s, the LMS at the "
                   f"near-integer N (measured offset) {R['near_s']:.1f} s, {R['spur_s']:.1f} s in all")
    out.append("# LMS convergence around N = 29 (model: lms_run, this corner's figures, the measured flop offset "
               "and its trim; the time from the LMS's start, the calibration's start where NEAR, until the gain "
               "register stays within the bound of Tvco / LSB to the run's end, worst of +-30 %; also in "
               "model_lms_convergence.csv):")
    for r in R["conv"]:
        def t_txt(t):
            return f"not within {r['run_us']:.0f} us" if t is None else f"{t:.1f} us"
        out.append(f"#   offset {r['off_hz']/1e3:+9.1f} kHz (N = {r['n']:.6f}{', NEAR: calibration first' if r['near'] else ''}): "
                   f"2 %: {t_txt(r['t2_us'])}, 0.5 %: {t_txt(r['t05_us'])}; final "
                   f"{r['final_pct'][0]:+.3f} / {r['final_pct'][1]:+.3f} % from the optimum (+30 / -30 %)")
    out.append(f"# LMS convergence runs: {R['conv_s']:.1f} s")
    return out


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(env("SIGNOFF_VDD"))
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = str(cells_for_run(netlist, rundir, mismatch=bool(os.environ.get("SIGNOFF_SEED"))))
    tspc = vco_tb_tune.has_tspc(Path(netlist))
    print(f"# model_tb: corner {corner}; blocks measured as transistors (the DTC as dtc_extracted says, the rest "
          f"schematics); every model.* figure is a model figure")

    # ---- VCO: tuning of every band
    part("vco_tuning")
    freq = np.array([tune_band(header, netlist, rundir, b, tspc) for b in BANDS])
    klo, khi = VCTRL_POINTS.index(K_LO), VCTRL_POINTS.index(K_HI)
    kvco = (freq[:, khi] - freq[:, klo]) / (K_HI - K_LO)
    if np.any(kvco <= 0) or np.any(np.diff(freq, axis=1) <= 0):
        fail("vco: a tuning curve does not rise with vctrl")
    with open(rundir / "model_vco_tuning.csv", "w") as fh:
        fh.write(f"# model_tb, corner {corner}, schematic, {TUNE_STEP*1e12:.0f} ps steps (trapezoidal: about 0.07 % slow)\n")
        fh.write("band," + ",".join(f"f_{v:.2f}V_ghz" for v in VCTRL_POINTS) + ",kvco_mhz_v\n")
        for b in BANDS:
            fh.write(f"{b}," + ",".join(f"{x/1e9:.6f}" for x in freq[b]) + f",{kvco[b]/1e6:.3f}\n")
    fmid = 0.5 * (freq[:, klo] + freq[:, khi])  # 0.6 V
    part("vco_cin_filter")
    c_vco = vco_cin(header, netlist, rundir, tspc)
    flt = measure_filter(header, netlist, rundir, c_vco)
    # the noise band: nearest N_MID x fref at 0.6 V
    f_mid = N_MID * FREF
    bn = int(np.argmin(np.abs(fmid - f_mid)))
    vc_n = float(np.interp(f_mid, freq[bn], VCTRL_POINTS)) if freq[bn, 0] <= f_mid <= freq[bn, -1] else 0.6
    part("vco_pushing")
    dfdi, dfdv, v_diode, push_early = pushing(header, netlist, rundir, bn, vc_n, tspc, vdd)
    TAIL[0] = vco_tail_diode(netlist)

    # ---- PFD and pump
    # the pump table: the register block's reset value, read through the
    # logic's register port (a logic that cannot be run ends the bench: the
    # rows lock_time and lms_settle need it, and no constant stands in)
    try:
        table = [int(c) for c in logic_run.read_icp_table(rundir / "logic_icp")]
    except Exception as exc:  # noqa: BLE001 - the logic's runner raises its own errors
        fail(f"the logic's register table could not be read ({type(exc).__name__}: {str(exc)[:300]})")
    if len(table) != 16 or not all(0 <= c <= 15 for c in table):
        fail(f"the pump table read from the logic is not 16 codes of 0..15: {table}")
    table_src = "the register block's reset value, read through the logic's register port (rafin_regs)"
    # the pump: each bit alone, code 15 (which checks that the legs add),
    # and every code of the table; the rest from the bits' sum
    part("pump_gain")
    cp = {c: cp_gain(header, netlist, rundir, c, vdd) for c in sorted(set(table))}
    ieff = pump_gains(cp)
    if np.any(ieff <= 0):
        fail("pump: a code's gain is not positive")
    t_on = float(np.mean([cp[c]["t_on"] for c in cp]))
    part("bias_noise")
    fb_, s_bias, vmid = bias_noise(header, netlist, rundir, v_diode)

    # ---- DTC
    part("dtc")
    # the range code that the logic's calibration picks from the LMS gain at
    # its reset range 0 (the dtc bench's gain run and rafin.dtc_range), and
    # the DTC measured at it: the model sets its codes there
    gain0 = dtc_tb_inl.gain_run(header, netlist, vdd, rundir, tag="model_dtc_gain")
    add_seconds(gain0["seconds"])
    dtc_rng = gain0["pick"]
    dtc_first, delays, dtc_codes, dtc_measured = dtc_delays(header, netlist, rundir, vdd, dtc_rng)
    dtc_last = dtc_first + delays.size - 1
    try:
        fit = measure.inl_centred(delays, dtc_first, model.DTC_MID, 282e-12)
    except ValueError as exc:
        fail(f"dtc: codes {dtc_first}..{dtc_last} hold no 282 ps about the mid code ({exc})")
    # the codes the model sets: C0 +- half the converged gain at the longest
    # period (3.55 GHz), one code to spare
    half = int(math.ceil(DTC_SPAN_S / fit["lsb_s"] / 2)) + 1
    if model.DTC_MID - half < dtc_first or model.DTC_MID + half > dtc_last:
        fail(f"dtc: the LSB {fit['lsb_s']*1e12:.3f} ps asks codes {model.DTC_MID - half}..{model.DTC_MID + half}, "
             f"beyond the {dtc_first}..{dtc_last} measured (raise DTC_CODE_MARGIN)")
    # every code for the LMS runs: the codes outside those measured extended
    # along the LSB (see DTC_SPAN_S)
    d256 = dtc_extend(dtc_first, delays, fit["lsb_s"])
    # the worst mismatch sample's INL put on this corner's curve
    d_inl_worst, inl_worst_note = inl_worst_delays(d256, dtc_first, dtc_last)

    # ---- the flop at this corner (the last part that the logic's plant
    # takes; the logic's runs follow it)
    part("flop_offset")
    offset_s, flip_s, pfd_zero_s, bracket_s = flop_offset(rundir)

    # ---- the logic against the model: the plant's parameters are all
    # measured by now, so the logic's runs (Icarus, no ngspice) run here,
    # one after the other, before the rest is measured (see LogicRun)
    # the plant's parameters, for the logic run against the model; the
    # flop's measured offset in it (the plant's saff_offset_s: q = 1 when the
    # feedback leads by more than it, so the negative of the zero's place)
    # and its trim step at this corner (TRIM_STEP_S, the saff bench's)
    if TRIM_STEP_S is None:
        fail(f"no measured trim step of the flop at corner {corner!r} (SAFF_TRIM_STEP_S)")
    plant = PlantParams(fref=FREF, vctrl=np.array(VCTRL_POINTS), f_band=freq, icp_a=ieff, r1=flt["r1"],
                        c1=flt["c1"], c2=flt["c2"], r3=flt["r3"], c3=flt["c3"], vmid=vmid, dtc_delay_s=d256,
                        dtc_range_ref=dtc_rng,
                        saff_offset_s=-offset_s, saff_trim_step_s=TRIM_STEP_S, corner=corner,
                        source=f"model_tb at {corner}, schematic block benches; DTC: {len(dtc_codes)} codes of "
                               f"{dtc_first}..{dtc_last} measured, the codes between from a parabola a {DTC_SEGMENT}-code "
                               "segment, the codes outside "
                               "extended along the LSB (set only early in an LMS start from +30 %); flop offset "
                               f"{offset_s*1e12:+.3f} ps against the PFD-and-pump zero (saff bench's functions) "
                               f"at trim code 32, its trim {TRIM_STEP_S*1e12:.4f} ps a code (the saff bench's "
                               f"trim_step_ps at {corner}, SAFF_TRIM_STEP_S)")
    plant.to_json(rundir / "model_plant.json")
    t_logic = time.monotonic()
    logic_jobs = {}
    for sgn in (+1, -1):
        logic_jobs[sgn] = LogicRun(
            timed, logic_run.run_lms, plant, n=LMS_N, start_error=0.3 * sgn, t_us=LMS_T_US,
            workdir=rundir / f"logic_lms_{'p' if sgn > 0 else 'm'}")

    part("vco_isf")
    kv = isf(header, netlist, rundir, bn, vc_n, tspc, float(np.interp(vc_n, VCTRL_POINTS, freq[bn])))
    part("vco_noise")
    fno, s_vco, s_vco_sum = vco_noise(header, netlist, rundir, bn, vc_n, tspc, kv["vp"], kv["vn"])
    part("coil")
    l_coil, r_coil = coil_inductance(header, netlist, rundir)

    part("pump_noise")
    fcp, s_cp_on = cp_noise(header, netlist, rundir, vdd, table)
    part("filter_noise")
    flf, s_lf = lf_noise(header, netlist, rundir, c_vco)

    # ---- time noise of the DTC (at the mid code C0, the code of the
    # residue 1/2, the middle of the codes one VCO period uses) and of the
    # PFD, by .noise at their switching points
    part("dtc_pfd_noise")
    code_mid = model.DTC_MID
    f_dj, var_dtc, figs_dtc = dtc_jitter(header, netlist, rundir, vdd, code_mid, dtc_rng)
    f_pj, var_pfd, figs_pfd = pfd_jitter(header, netlist, rundir, vdd)

    # ---- the divider at this corner
    part("divider")
    div = divider_at_corner(rundir)
    if div["divides"]:
        logic_jobs["lock"] = LogicRun(timed, logic_run.run_lock, plant, rundir / "logic_lock")

    # ================================================================ model
    def params(band, n, code=None):
        code = table[band] if code is None else code
        return model.LoopParams(fref=FREF, n=n, ieff=ieff[code], kvco=kvco[band], r1=flt["r1"],
                                c1=flt["c1"], c2=flt["c2"], r3=flt["r3"], c3=flt["c3"])

    # loop figures per band
    lf_rows = []
    for b in BANDS:
        lf_rows.append(model.loop_figures(params(b, N_MID)))
    bws = np.array([r["bw_hz"] for r in lf_rows])
    pms = np.array([r["pm_deg"] for r in lf_rows])

    # the table this corner would ask: per band the code whose bandwidth is
    # nearest 2 MHz (for the report; the figures use the register table)
    best_codes = []
    for b in BANDS:
        bw_c = [model.loop_figures(params(b, N_MID, c))["bw_hz"] for c in range(16)]
        best_codes.append(int(np.argmin(np.abs(np.array(bw_c) - 2e6))))

    # ---- noise sources, output phase noise per source and N
    fgrid = np.logspace(np.log10(10e3), np.log10(30e6), 200)
    # VCO, free-running, from the ISF and the cycle's noise (2 tank nodes,
    # their common noise from the sum-current spectra)
    h_at = np.interp(kv["xs"], kv["x"], kv["h"], period=1.0)
    # near the carrier: each phase's PSD at f0 (the coil's series resistance
    # seen through its reactance there, the pair's channel noise); at the
    # offset: the PSD at the offset frequency itself (flicker), through the
    # ISF's mean
    s_rf = np.array([interp_log(np.array([kv["f"]]), fno, s_vco[i])[0] for i in range(N_PHASE)])
    s_vlf = np.array([interp_log(fgrid, fno, s_vco[i]) for i in range(N_PHASE)])
    s_rf_sum = np.array([interp_log(np.array([kv["f"]]), fno, s_vco_sum[i])[0] for i in range(N_PHASE)])
    s_vlf_sum = np.array([interp_log(fgrid, fno, s_vco_sum[i]) for i in range(N_PHASE)])
    l_vco_free = model.vco_phase_noise(fgrid, h_at, s_rf, s_vlf, s_rf_sum=s_rf_sum, s_lf_sum=s_vlf_sum)
    l_vco_indep = model.vco_phase_noise(fgrid, h_at, s_rf, s_vlf)
    node_c = 2.0 / ((2 * math.pi * kv["f"]) ** 2 * l_coil)  # per tank node, the coil's measured inductance
    qmax = node_c * kv["amp"]
    gamma_rms = math.sqrt(np.mean((h_at * qmax) ** 2))
    # pushing: the VCO reference's noise (A^2/Hz) -> frequency noise
    s_iref = interp_log(fgrid, fb_, s_bias)
    s_t_dtc = interp_log(fgrid, f_dj, time_noise_psd(var_dtc))
    s_t_pfd = interp_log(fgrid, f_pj, time_noise_psd(var_pfd))
    sig_dtc = math.sqrt(sum(v["sigma_w"] ** 2 for v in figs_dtc.values()))
    sig_pfd = math.sqrt(sum(v["sigma_w"] ** 2 for v in figs_pfd.values()))

    def phase_noise(band, n):
        p = params(band, n)
        code = table[band]
        duty = t_on * FREF
        s_on = interp_log(fgrid, fcp, s_cp_on[code])
        s_on_w = interp_log(np.array([100e6]), fcp, s_cp_on[code])[0]
        s_cp = duty * np.minimum(s_on, s_on_w) + duty ** 2 * np.maximum(s_on - s_on_w, 0)
        src, _ = model.phase_noise_sum(fgrid, p, {
            "vco": ("phase", l_vco_free),
            "pump": ("current", s_cp),
            "filter": ("vctrl", interp_log(fgrid, flf, s_lf)),
            "reference": ("ref_phase", ref_l(fgrid)),
            "bias_pushing": ("freq", dfdi ** 2 * s_iref),
            "dtc": ("time", s_t_dtc),
            "pfd": ("time", s_t_pfd),
        })
        return p, src

    rj_rand = []
    for n in N_RJ:
        band = int(np.argmin(np.abs(fmid - n * FREF)))
        p, src = phase_noise(band, n)
        rj_rand.append(model.jitter_rms(fgrid, sum(src.values()), p.f0))
    rj_rand_worst = max(rj_rand)

    # ---- the LMS (event model) at N = 29.25, frac_spur's sweep with the
    # LMS at its worst N and at every near-integer N, and the LMS's
    # convergence time against the fractional offset (lms_spur)
    ls = lms_spur(params, fmid, d256, d_inl_worst, fit["lsb_s"], offset_s, rj_rand_worst,
                  div["edge_s"] if div["divides"] else None, rundir, corner)
    lms_nom = ls["lms_nom"]
    lms_event, lms_event_opt = ls["lms_event"], ls["lms_event_opt"]
    spur_ok = ls["spur_ok"]
    if spur_ok:
        spur_nom, spur_inl, spur_3s = ls["spur_nom"], ls["spur_inl"], ls["spur_3s"]

    # ---- fractional jitter: the random part and the DTC's residual (the
    # spur lines of its edge-error pattern that fall in 10 kHz-30 MHz) at
    # each N, with the LMS's converged gain (the worse of its two starts)
    rj, resid = [], []
    q_rj = max((r["ratio"] for r in lms_nom), key=lambda q: abs(q - 1))
    for n, rr in zip(N_RJ, rj_rand):
        band = int(np.argmin(np.abs(fmid - n * FREF)))
        p = params(band, n)
        fw = int(round((n % 1) * 2 ** 20))
        if fw == 0:
            resid.append(0.0)
        else:
            period = 2 ** 20 // math.gcd(fw, 2 ** 20)
            r = model.residues(fw, period)
            tv = 1 / (n * FREF)
            e = model.dtc_edge_errors(d256, tv / fit["lsb_s"] * q_rj, r, tv)
            if div["edge_s"] is not None:
                e = e + model.divider_edge_errors(r, div["edge_s"])
            resid.append(model.spur_jitter_rms(e, p, period))
        rj.append(math.sqrt(rr ** 2 + resid[-1] ** 2))
    rj_frac, n_rj = model.worst_of(rj, list(N_RJ))
    i_rj = list(N_RJ).index(n_rj)
    band_rj = int(np.argmin(np.abs(fmid - n_rj * FREF)))
    p_rj, src_rj = phase_noise(band_rj, n_rj)
    p_int, src_int = phase_noise(int(np.argmin(np.abs(fmid - 29 * FREF))), 29.0)
    rj_int = model.jitter_rms(fgrid, sum(src_int.values()), p_int.f0)
    with open(rundir / "model_noise.csv", "w") as fh:
        fh.write(f"# model_tb, corner {corner}: output phase noise by source (model, sources from schematic"
                 f" .noise and ISF), fractional mode N = {n_rj:.4f}, band {band_rj}, pump code {table[band_rj]},"
                 f" {p_rj.f0/1e9:.5f} GHz (random part; the DTC's residual adds {resid[i_rj]*1e12:.4f} ps rms)\n")
        keys = list(src_rj)
        fh.write("f_hz," + ",".join(f"L_{k}_dbc_hz" for k in keys) + ",L_total_dbc_hz\n")
        tot = sum(src_rj.values())
        for i, f in enumerate(fgrid):
            fh.write(f"{f:.6e}," + ",".join(f"{10*np.log10(src_rj[k][i]):.3f}" for k in keys)
                     + f",{10*np.log10(tot[i]):.3f}\n")
    rj_by_src = {k: model.jitter_rms(fgrid, v, p_rj.f0) for k, v in src_rj.items()}

    lock_us = None
    logic_own = 0.0
    if "lock" in logic_jobs:
        try:
            lk, sec = logic_jobs["lock"].result()
        except Exception as exc:  # noqa: BLE001 - the logic's runner raises its own errors
            fail(f"the logic's lock run failed ({type(exc).__name__}: {str(exc)[:300]})")
        logic_own += sec
        lock_us = lk.get("lock_time_us")
        print(f"# logic against the model, lock: {lk}")
    e_l, e_lo = [], []
    for sgn in (+1, -1):
        try:
            r_, sec = logic_jobs[sgn].result()
        except Exception as exc:  # noqa: BLE001
            fail(f"the logic's LMS run from {30 * sgn:+d} % failed ({type(exc).__name__}: {str(exc)[:300]})")
        logic_own += sec
        e_l.append(float(r_["error_pct"]))
        e_lo.append(float(r_["error_pct_vs_opt"]))
        print(f"# logic LMS from {30*sgn:+d} %: error {r_['error_pct']:.3f} % after {LMS_T_US:.0f} us against its "
              f"final, final {r_['error_pct_vs_opt']:+.3f} % from the optimum (final {r_.get('gain_final')}, "
              f"optimum {r_.get('gain_opt')}; flop offset {offset_s*1e12:+.3f} ps, the logic's trim on the plant's "
              f"{TRIM_STEP_S*1e12:.3f} ps a code)")
    lms_logic = max(e_l)
    lms_logic_opt = max(abs(x) for x in e_lo)
    logic_s = time.monotonic() - t_logic
    np.savez(rundir / "model_params.npz", freq=freq, vctrl=np.array(VCTRL_POINTS), kvco=kvco, ieff=ieff,
             delays=delays, dtc_first=dtc_first, dtc_codes=np.array(dtc_codes), dtc_measured=dtc_measured, c_vco=c_vco, **{k: v for k, v in flt.items()}, h_x=kv["x"], h=kv["h"],
             s_vco=s_vco, s_vco_sum=s_vco_sum, f_noise=fno, s_cp_on=np.array([s_cp_on[c] for c in sorted(s_cp_on)]),
             cp_noise_codes=np.array(sorted(s_cp_on)), f_cp=fcp, s_bias=s_bias, f_bias=fb_, s_lf=s_lf,
             f_lf=flf, dfdi=dfdi, dfdv=dfdv, t_on=t_on, vp=kv["vp"], vn=kv["vn"], xs=kv["xs"],
             f_vco=kv["f"], amp=kv["amp"], table=np.array(table), l_coil=l_coil, offset_s=offset_s,
             f_dtc_noise=f_dj, s_t_dtc=time_noise_psd(var_dtc), f_pfd_noise=f_pj, s_t_pfd=time_noise_psd(var_pfd),
             d256=d256, d_inl_worst=d_inl_worst, lsb_s=fit["lsb_s"], rj_rand_worst=rj_rand_worst,
             divides=div["divides"], edge_s=np.array([div["edge_s"][(a, b)] if div["edge_s"] else np.nan
                                                   for a in (0, 1) for b in (0, 1)]))

    # ================================================================ print
    def out(name, value, note=""):
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}" + (f"   # {note}" if note else ""))

    print(f"# filter as built at the corner (AC of each kit device): R1 {flt['r1']/1e3:.3f} kohm, "
          f"C1 {flt['c1']*1e12:.3f} pF, C2 {flt['c2']*1e12:.3f} pF, R3 {flt['r3']/1e3:.3f} kohm, "
          f"C3 {flt['c3_lf']*1e12:.3f} pF + VCO {c_vco*1e12:.3f} pF")
    print(f"# pump table: {table} from {table_src}")
    print(f"# codes nearest 2 MHz at this corner, N = 29: {best_codes} (codes other than the table's "
          "scaled by the design ratio, not measured)")
    for b in BANDS:
        print(f"# band {b:2d}: Kvco {kvco[b]/1e6:6.1f} MHz/V, f(0.6 V) {fmid[b]/1e9:.4f} GHz, code "
              f"{table[b]:2d} (Ieff {ieff[table[b]]*1e6:.1f} uA): fc {lf_rows[b]['fc_hz']/1e6:.3f} MHz, "
              f"PM {pms[b]:.1f} deg, bw {bws[b]/1e6:.3f} MHz")
    for c in range(16):
        if c in cp:
            print(f"# pump code {c:2d}: Ieff {ieff[c]*1e6:7.1f} uA ({ieff[c]*1e3:.4f} fC/ps) measured, pairs differ "
                  f"{100*cp[c]['ieff_spread']:.2f} %, charge at zero offset {cp[c]['q0']*1e15:+.3f} fC, "
                  f"reset pulse {cp[c]['t_on']*1e12:.0f} ps")
        else:
            print(f"# pump code {c:2d}: Ieff {ieff[c]*1e6:7.1f} uA, scaled from a measured code by the design "
                  "ratio (not measured)")
    print(f"# DTC: LSB {fit['lsb_s']*1e12:.4f} ps, INL {fit['inl_s']*1e12:.3f} ps over {fit['n_codes']} codes "
          f"({fit['first']}..{fit['last']} about C0 = {model.DTC_MID}); "
          f"{len(dtc_codes)} of codes {dtc_first}..{dtc_last} measured (each {DTC_SEGMENT}-code segment's first, "
          "middle and last), the codes between from the parabola through its segment's three")
    print(f"# coil (rafin_coil, AC at 100 MHz): {l_coil*1e9:.4f} nH differential, {r_coil:.2f} ohm "
          "(was typed in as 4 nH)")
    print(f"# VCO tail diode in the pump and bias decks (rafin_vco's, as built): {TAIL[0]}")
    print(f"# VCO noise band {bn} at vctrl {vc_n:.3f} V, {kv['f']/1e9:.4f} GHz; ISF from {N_KICK} kicks of "
          f"{KICK_Q*1e15:.1f} fC, linearity (2x charge) within {100*kv['lin_dev']:.1f} % of the peak; "
          f"Gamma_rms {gamma_rms:.3f} (qmax {qmax*1e15:.0f} fC, node {node_c*1e15:.0f} fF), amplitude {kv['amp']:.3f} V")
    for f_ in (1e5, 1e6, 1e7):
        i = int(np.argmin(np.abs(fgrid - f_)))
        print(f"# VCO free-running L({f_/1e6:g} MHz): {10*np.log10(l_vco_free[i]):.2f} dBc/Hz with the two nodes' "
              f"common noise, {10*np.log10(l_vco_indep[i]):.2f} dBc/Hz as if independent")
    print(f"# VCO pushing: {dfdi/1e6*1e-6:.3f} MHz/uA of the tail reference, {dfdv/1e6:.1f} MHz/V of the core's "
          f"supply, read {PUSH_POINT*1e9 - PUSH_MEAS*1e9:.1f}-{PUSH_POINT*1e9:.1f} ns after each step (read "
          f"0.5-1.6 ns after it: {push_early[0]/1e12:.3f} MHz/uA, {push_early[1]/1e6:.1f} MHz/V; 5-6 ns after it: "
          f"{push_early[2]/1e12:.3f} MHz/uA, {push_early[3]/1e6:.1f} MHz/V); supply noise not "
          "in the jitter: no supply noise figure is given")
    print(f"# reference: an assumption, white {REF_L_FLOOR:.0f} dBc/Hz, flicker corner "
          f"{REF_L_CORNER_HZ/1e3:.0f} kHz (a typical 125 MHz crystal oscillator; see REF_L_*)")
    for name, figs_ in (("DTC", figs_dtc), ("PFD", figs_pfd)):
        for node, v in figs_.items():
            print(f"# {name} time noise, stage {node}: crossing at {v['t_c']*1e12:.1f} ps, slope "
                  f"{v['slope']*1e-9:.2f} V/ns, current {v['i']*1e6:.1f} uA (C {v['c_eff']*1e15:.1f} fF), ramp "
                  f"{v['t_w']*1e12:.1f} ps, S_i {v['s_i_w']:.3e} A^2/Hz at fref/2: {v['sigma_w']*1e15:.1f} fs rms")
    print(f"# DTC time noise (.noise at its switching points, code {code_mid}): {sig_dtc*1e15:.1f} fs rms a "
          f"reference edge, white part (was typed in as 200 fs); PFD (up and dn paths): {sig_pfd*1e15:.1f} fs "
          "(was 100 fs); their time-noise PSD at 10 kHz, 100 kHz, 1 MHz (white level): DTC "
          + ", ".join(f"{x:.3e}" for x in interp_log(np.array([1e4, 1e5, 1e6]), f_dj, time_noise_psd(var_dtc)))
          + f" ({2 * sig_dtc ** 2 / FREF:.3e}) s^2/Hz, PFD "
          + ", ".join(f"{x:.3e}" for x in interp_log(np.array([1e4, 1e5, 1e6]), f_pj, time_noise_psd(var_pfd)))
          + f" ({2 * sig_pfd ** 2 / FREF:.3e}) s^2/Hz")
    dk = div["figs"]
    if div["divides"]:
        print(f"# divider at this corner (mmd ratio bench's run, the N = 28.7 pattern's first {len(MMD_SEQUENCE) + 1} intervals, {len(MMD_SEQUENCE)} writes): "
              f"divides right ({int(dk.get('intervals', 0))} intervals; {div.get('edge_moved', 0)} of them off their "
              f"ratio by more than the bench's 0.02 input periods: the edge), edge spread {div['spread_s']*1e12:.3f} ps; "
              "edge by carry (before, after): " + ", ".join(f"{k}: {v*1e12:+.3f} ps" for k, v in sorted(div["edge_s"].items()))
              + f"; largest edge off its entry {div['resid_s']*1e12:.3f} ps")
    else:
        print(f"# divider at this corner: DOES NOT DIVIDE: {div['why']}")
    print(f"# flop offset at this corner (saff bench's functions, the cell of {SAFF_BISECT} bisections): flip "
          f"{flip_s*1e12:+.3f} ps (bracket {bracket_s*1e12:.3f} ps), PFD-and-pump zero {pfd_zero_s*1e12:+.3f} ps, "
          f"offset {offset_s*1e12:+.3f} ps; 3 sigma {3*SAFF_SIGMA_S*1e12:.2f} ps (sigma {SAFF_SIGMA_S*1e12:.2f} ps "
          "over 16 samples at tt, saff bench 2026-12-21)")
    for line in lms_spur_lines(ls, inl_worst_note):
        print(line)
    for k, v in rj_by_src.items():
        print(f"# jitter from {k}: {v*1e12:.4f} ps rms at N = {n_rj:.3f} (model estimate)")
    print(f"# jitter from the DTC's residual (its spur lines in 10 kHz-30 MHz) at N = {n_rj:.3f}: "
          f"{resid[i_rj]*1e12:.4f} ps rms; random part {rj_rand[i_rj]*1e12:.4f} ps")
    for f_ in (1e5, 1e6, 1e7):
        i = int(np.argmin(np.abs(fgrid - f_)))
        print(f"# L({f_/1e6:g} MHz) = {10*np.log10(sum(src_rj.values())[i]):.1f} dBc/Hz closed loop, "
              f"VCO free-running {10*np.log10(l_vco_free[i]):.1f} dBc/Hz")
    out("bw_min_mhz", bws.min() / 1e6, "model: least closed-loop bandwidth over the 16 bands")
    out("bw_max_mhz", bws.max() / 1e6, "model: greatest")
    out("pm_min_deg", pms.min(), "model: least phase margin over the bands")
    runs = div["divides"]  # the loop's own figures stand only where the divider divides
    if not runs:
        print(f"# FAILED at {corner}: the divider does not divide here ({div['why']}); lock_time_us, lms_error_pct, "
              "lms_opt_error_pct, frac_spur_dbc (and the two beside it), rj_frac_ps and rj_int_ps are not "
              "printed: they are figures of a loop that runs, and a model figure stands only on blocks that work "
              "at the corner. bw_min, bw_max and pm_min are the small-signal loop of the pump, filter and VCO "
              "measured here, dividing by N as the divider would")
    if runs:
        out("lms_error_pct", lms_logic, f"model: the LMS logic (RTL in Icarus) against the model, N = {LMS_N}, "
        f"{LMS_T_US:.0f} us, worst of +-30 %, against its final value")
        out("lms_opt_error_pct", lms_logic_opt, "model: the same logic runs, their final gain against the optimum "
            "(the flop's measured offset, the logic's trim on the plant's measured step)")
    out("lms_event_error_pct", lms_event, "model: this bench's own event model of the LMS (trimmed), against its final")
    out("lms_event_opt_error_pct", lms_event_opt, "model: the event model's final gain against the optimum")
    if spur_ok and lock_us is not None:
        out("lock_time_us", lock_us, "model: the logic (RTL in Icarus) against the model, reset to lock flag")
    if spur_ok:
        out("frac_spur_dbc", spur_nom[0], f"model: worst at N = {spur_nom[1]:.6f}, the LMS converged at that N "
            "from +-30 % with the measured flop offset and its trim (the saff bench's step), run at every N within "
            "2 MHz of 29 (the near-integer calibration rule) and at the first pass's worst others, this corner's "
            "DTC codes and divider edge")
        out("frac_spur_inl_worst_dbc", spur_inl[0], "model: the same with the worst mismatch sample's INL")
        out("frac_spur_3sigma_dbc", spur_3s[0], "model: the same with the flop's offset 3 sigma away")
    if runs:
        out("rj_frac_ps", rj_frac * 1e12, f"model estimate, random jitter 10 kHz-30 MHz with the DTC's residual, "
            f"worst at N = {n_rj:.2f}")
        out("rj_int_ps", rj_int * 1e12, "model estimate, integer mode N = 29")
    out("gamma_rms", gamma_rms)
    out("kvco_min_mhz_v", kvco.min() / 1e6)
    out("kvco_max_mhz_v", kvco.max() / 1e6)
    out("c_vco_ff", c_vco * 1e15)
    out("dtc_range_code", dtc_rng, "the range code the logic picks from the gain at range 0")
    out("dtc_lsb_ps", fit["lsb_s"] * 1e12)
    out("dtc_inl_ps", fit["inl_s"] * 1e12)
    out("ieff_code7_ua", ieff[7] * 1e6)
    out("l_coil_nh", l_coil * 1e9)
    out("dtc_jitter_fs", sig_dtc * 1e15)
    out("pfd_jitter_fs", sig_pfd * 1e15)
    out("saff_offset_ps", offset_s * 1e12)
    if div["divides"]:
        out("mmd_edge_spread_ps", div["spread_s"] * 1e12)
    for name, sec in PART_SECONDS.items():
        print(f"# ngspice seconds, {name}: {sec:.1f}")
    print(f"# logic against the model (Icarus and Python, one run at a time, none beside an ngspice run): "
          f"{logic_own:.1f} s of runs, {logic_s:.1f} s from the first's start to the last result")
    out("ngspice_s", NG_SECONDS[0])
    out("run_s", time.monotonic() - START)
    if lock_us is None and runs:
        fail("lock_time_us cannot be measured: the logic against the model set no lock flag within its run")


if __name__ == "__main__":
    main()
