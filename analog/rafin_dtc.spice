* rafin_dtc: 8-bit digital-to-time converter in the divider path; delays the
* rising edge of `in` by a time that rises with the code d7..d0.
*
* Ports: in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
*   in      the MMD's output, a rail-to-rail CMOS edge; its rising edge is
*           timed (high for at least 1.5 ns)
*   out     the delayed edge: feedback to rafin_pfd (fb, ~5 fF) and to
*           rafin_saff (d), plus ~5 fF of wire
*   d0..d7  code, bit 0 first, 0 / vdd logic levels; d = 1 switches that
*           bit's capacitors in (more delay); the logic changes the code
*           just after the falling edge of `in`
*   vdd, vss supplies
*
* Topology. Four CMOS inverters: I1 (input buffer), I2 (the driver of the
* loaded node a), I3, I4 (out). A rising edge on `in` makes node a RISE.
* Bit k hangs 2^k identical units on node a; a unit is an NMOS switch from
* node a to a plate node, a MIM capacitor from the plate to vss, and a gate
* driver. Every bit is the same unit multiplied: the switch is one 0.5 um
* finger with m = 2^k, the gate driver's output inverter is 0.15 / 0.3 um
* with m = 2^k, and the capacitor has 2^k times the unit's capacitance
* (area and edge both counted, see below), so every unit has the same R*C
* and the delay depends on the number of units switched in, not on which
* bits hold them.
*
* Why these choices (each was a simulation of this chain, schematic, tt):
* - The capacitors sit on a RISING node, switched at their top plate. Each
*   on-unit's plate follows node a through its switch and is pulled fully
*   to 0 V while node a is low (a falling node conducts the NMOS strongly),
*   so every timed edge starts from the same charge whatever the history:
*   a unit turned off while node a is high keeps its plate charge, but
*   that plate is isolated until the unit is turned on again, and then
*   node a's next fall empties it. A falling node would have needed the
*   plates precharged through the NMOS to vdd - Vth, a level that creeps
*   (subthreshold) with the time since the last edge; switching the
*   bottom plate to vss leaves off-plates floating, and a code change on
*   the falling edge (as the logic does it) trapped them at -0.25 V, a
*   memory of the code history (see the DTC failure notes).
* - The gates are driven by a buffer per bit, scaled with the bit (the
*   output inverter m = 2^k). Driven straight from the code lines through
*   a logic gate's 500 ohm, the on-switches' gates bootstrapped with the
*   channel as node a rose, and the bigger bits (bigger gate, slower RC)
*   kept more of it: bit 5 came out 1.3 ps, bit 6 3.3 ps and bit 7 3 ps
*   heavier than binary. Scaled drivers give every unit the same gate RC.
*   The buffer's first inverter (0.15 / 0.3 um, m = 1, 1, 1, 1, 2, 4, 8,
*   16) only sets how fast a code change settles (bit 7: 128 gates of
*   ~0.5 fF behind 16 parallel 0.15 um NMOS, ~40 ps by estimate).
* - Switch 0.5 um x 0.13 um: the switch's channel (W*L*Cox, ~0.7 fF) is
*   part of each unit's load and scales with L, and its on-resistance sets
*   how far the plate lags node a (R*C ~ 5 ps near the crossing); the
*   kit's length mismatch (2 nm a device) moves a bit's delay by 0.9 % at
*   1 um, 0.7 % at 0.5 um and 0.6 % at 0.3 um, but 0.3 um bends the curve
*   (the plates lag more on the fast edges of the low codes): INL 2.2 ps
*   against 0.7 ps at 0.5 um.
* - I3 is skewed (NMOS 4 um, PMOS 1 um: it switches near 0.45 V on a rising
*   input), so node a is timed in the lower part of its rise, where the
*   switches still have 0.5 V or more of overdrive and the plates keep up.
*   It is strong for the slow input it sees (up to ~1 ps/mV at code 255).
*   I4 (NMOS 1 um, PMOS 6 um) drives out (~15 fF: PFD, flop, wire).
*
* Equations and numbers (tt). Delay per unit = dQ / I: the driver's PMOS
* (4 um, about 1 mA in saturation) charges each unit's ~2.5 fF (capacitor
* plus switch channel and plate junction) to the ~0.45 V where I3 switches,
* and I3 adds a share that grows with node a's slowness:
*   LSB ~ 2.3 ps, so 255 codes give ~570 ps at tt. The fast corner
*   (1.26 V, -40 C, fast MOS, MIM -10 %) runs the chain 1.5 times faster,
*   so the range there is ~375 ps against the 300 ps asked; the 282 ps of
*   one VCO period at 3.55 GHz are ~125 codes at tt and ~190 codes at ff,
*   taken about the mid code C0 = 128, where the logic centres the code
*   (rafin_accum), so the carry into bit 7 (code 127 to 128) sits in the
*   middle of the span.
*   The longest delay (0.81 ns at tt, 1.21 ns at ss) ends inside the
*   1.5 ns high time of `in`, and node a falls back and empties the plates
*   within the 2.5 ns of low time that the bench leaves (I2's NMOS 4 um; with 2 um, 2.5 ns of
*   low time left 1 % of the charge and bent the top codes by 5 ps).
* Unit capacitor: the kit's minimum MIM, 1.14 um square = 1.95 fF of area
* (1.5 fF/um^2) + 0.18 fF of edge (40 aF/um) = 2.13 fF. Bit k is one
* square MIM of 2^k * 2.13 fF solved with both terms (1.5 s^2 + 0.16 s):
* sides 1.140, 1.633, 2.332, 3.319, 4.716, 6.691, 9.484, 13.434 um, drawn
* on the kit's 5 nm grid (its *_Offgrid rules) as 1.145 (the kit's least
* MIM area is 1.30 um^2, MIM.f, which 1.14 um square misses by 0.0004),
* 1.635, 2.330, 3.320, 4.715, 6.690, 9.485, 13.435 um: bit 0 is 0.9 %
* larger, the others within 0.12 %, and the schematic takes the drawn
* sides. A
* single plate a bit gives the kit's mismatch its true area (sigma 1 % /
* sqrt(area in um^2)), where an m = 2^k instance would draw one value for
* all its copies. At the fast corner only the area term falls by 10 %, so
* the bits' ratios move by < 0.15 LSB at the major carry.
*
* Figures (schematic, with rafin_saff and rafin_pfd as load; CI run CI14:
* `.ci/run` on commit 3fd0944, whose DTC is this file's, 2026-12-21 from
* 08:28 UTC; tt / ff / ss). The LSB and the INL are read about the best-fit
* line over the codes that span 282 ps about the mid code C0 = 128 (from
* the last code at or below delay(C0) - 141 ps to the first code past 282
* ps above it, rafin.measure.inl_centred), the span that the dtc_inl row
* judges:
*   range (code 255 - code 0)    581.7 / 375.2 / 867.2 ps (dtc bench)
*   delay of code 0              230.2 / 158.7 / 332.4 ps (dtc bench)
*   LSB about C0                 2.301 / 1.480 / 3.435 ps (model bench's
*                                DTC run: the dtc bench's decks, three codes
*                                measured in each 16-code segment, the codes
*                                between from a parabola through them)
*   INL about C0, no mismatch    0.20 / 0.89 / 0.25 ps (the same runs)
*   INL about C0, 16 mismatch    0.46 to 2.26 ps, 2 of the 16 above the
*   samples at tt                2 ps asked (dtc bench, every code of the
*                                span measured); 5 of the 16 step back, all
*                                at the carry into bit 7, code 127 to 128
*                                (-0.13 to -1.55 ps)
*   the codes in the span, its DNL, the power: not measured on this DTC
*                                about C0 (the records of CI14 do not give
*                                them)
*   Over the span from code 0 instead (codes 0..123 at tt, which no row
*   judges), CI14's nominal INL reads 1.38 ps (the failure note on the
*   DTC's INL with mismatch): a smooth bow, the plates lagging more on the
*   fast edges of the low codes, whose steps came out ~4 % short in this
*   DTC's first runs (2026-12-19).
*
* Device count: 48 MOS (4 chain inverters, 8 switches, 8 two-inverter gate
* buffers); the m= multipliers are one instance each. Drawn (layout/
* rafin_dtc.py), each instance is one PCell of ng = m x ng fingers of the
* same finger width, 846 fingers in all, and Magic extracts one MOS a
* finger; LVS (signoff/rafin_dtc.toml) merges parallel fingers into one
* device of their summed width, as it counts m, so this m / ng form
* matches the drawing as it is and no finger form is needed.
*
* Files: the device lines are in analog/rafin_dtc_devices.spice, which this
* .subckt includes; this file adds the estimated wire loads below, which
* the main configuration (signoff/rafin.toml) simulates on this schematic.
* The drawn block's schematic, analog/rafin_dtc_drawn.spice, includes the
* same devices without the loads (LVS refuses ideal elements, and there
* the extracted wiring takes their place). Node names (x1, a, x3, g_k,
* p_k) are those of one flat .subckt, as the benches probe them.
*
* Junction rule for every MOS (the kit's finger geometry): wf = w/ng, outer
* diffusions 0.34 um, shared inner ones 0.38 um; one finger: as = ad =
* w*0.34u, ps = pd = 2*(w+0.34u); two fingers: the drain takes the shared
* middle strip (ad = wf*0.38u, pd = 2*(wf+0.38u)).
* Estimated wire loads: 1 fF on the short nets of the chain, 3 fF on node
* a (it spans the switch array), 0.05 fF a unit on each gate line and
* each plate (2^k * 0.05 fF, so the wires scale with the bits too).

.subckt rafin_dtc in out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdd vss

* ---- devices: chain, switched capacitors, gate buffers (one file, which
* analog/rafin_dtc_drawn.spice includes too) ------------------------------
.include rafin_dtc_devices.spice

* ---- estimated wire loads -------------------------------------------------
Cw_x1 x1 vss 1f
Cw_a a vss 3f
Cw_x3 x3 vss 1f
Cw_out out vss 1f
Cw_g0 g0 vss 0.05f
Cw_g1 g1 vss 0.1f
Cw_g2 g2 vss 0.2f
Cw_g3 g3 vss 0.4f
Cw_g4 g4 vss 0.8f
Cw_g5 g5 vss 1.6f
Cw_g6 g6 vss 3.2f
Cw_g7 g7 vss 6.4f
Cw_p0 p0 vss 0.05f
Cw_p1 p1 vss 0.1f
Cw_p2 p2 vss 0.2f
Cw_p3 p3 vss 0.4f
Cw_p4 p4 vss 0.8f
Cw_p5 p5 vss 1.6f
Cw_p6 p6 vss 3.2f
Cw_p7 p7 vss 6.4f
.ends rafin_dtc
