* rafin_dtc: 8-bit digital-to-time converter in the divider path; delays the
* rising edge of `in` by a time that rises with the code d7..d0, with a
* 4-bit range code r3..r0 that sets the delay per code (the LSB).
*
* Ports: in out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdd vss
*   in      the MMD's output, a rail-to-rail CMOS edge; its rising edge is
*           timed (high for at least 1.5 ns)
*   out     the delayed edge: feedback to rafin_pfd (fb, ~5 fF) and to
*           rafin_saff (d), plus ~5 fF of wire
*   d0..d7  code, bit 0 first, 0 / vdd logic levels; d = 1 switches that
*           bit's capacitors in (more delay); the logic changes the code
*           just after the falling edge of `in`
*   r0..r3  range code r, bit 0 first, static 0 / vdd levels; r_k = 1 turns
*           range leg k on (more drive on node a, a shorter LSB): by design
*           1 / LSB grows as (RANGE_C + r), RANGE_C = 10 (rafin.dtc_range)
*   vdd, vss supplies
*
* Topology. Four CMOS inverters: I1 (input buffer), I2 (the driver of the
* loaded node a), I3, I4 (out). A rising edge on `in` makes node a RISE.
* Bit k hangs 2^k identical units on node a; a unit is an NMOS switch from
* node a to a plate node, a MIM capacitor from the plate to vss, and a gate
* driver. Every bit is the same unit multiplied: the switch is a 1 um
* finger, 2^k of them a bit (min(2^k, 8) instances of m = 2^k / min(2^k,
* 8)), the gate driver's output inverter is 0.15 / 0.3 um with m = 2^k,
* and the capacitor has 2^k times the unit's capacitance (area and edge
* both counted, see below), so every unit has the same R*C and the delay
* depends on the number of units switched in, not on which bits hold them.
* Range legs: beside I2's PMOS, leg k (k = 0..3) is 2^k units of drive, a
* unit two series PMOS fingers of 0.95 um: the switch (gate rb_k, source
* vdd, drain q_k) and the driver (gate x1, source q_k, drain a). An
* inverter (0.15 / 0.3 um) makes rb_k from r_k, so leg k drives node a
* with I2 when r_k = 1 and is cut off at vdd when r_k = 0.
*
* Why these choices (each was a simulation of this chain, schematic):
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
*   16) only sets how fast a code change settles. One instance an
*   inverter a bit.
* - The range legs. The LSB moves 2.3 times over the corners with one
*   drive (1.72 ps at ff_hot to 3.85 ps at ss at r = 0 here), while the
*   LMS and the fractional spur want one VCO period (282 ps) to span
*   170-195 codes everywhere (an LSB of 1.45-1.66 ps; a gain started 30 %
*   high still within 255 codes). The legs add drive in 16 steps; the
*   logic measures its gain K (codes a period) at one range r and sets the
*   r' whose K (10 + r') / (10 + r) is nearest 182 (rafin.dtc_range). A
*   leg's two series fingers (switch and driver) keep the switch out of
*   the timed path's gate (x1 drives the drivers alone) and let the unit's
*   drive be set by one finger width for all legs.
* - Sizes of the range (drawn schematic, the extraction estimate below).
*   I2's PMOS (4.5 um, range 0's drive) sets the weakest range at the
*   fastest corner, ff_hot: LSB 1.72 ps at r = 0 on the schematic without
*   loads, about 1.54 ps extracted (the estimate below), 182 codes a
*   period, under the 195 asked with 7 % to spare. The leg finger (0.95
*   um) gives each unit a tenth of I2's drive: 1 / LSB = a (c + r) with
*   c = 10.2 at tt (below). Full drive (r = 15) at the slowest corner, ss:
*   1.52 ps on the schematic without loads, about 1.37 ps extracted, under
*   the 1.6 ps wanted there (ss_cold 1.38 / 1.24 ps).
*   Extraction estimate: the drawn DTC before the legs came out with an
*   LSB about 12 % shorter than this schematic with its estimated wire
*   loads (range 513 against 582 ps at tt), and the loads here lengthen the
*   LSB by 1.8-2.1 % (tt, ss, ff_hot, r = 0 and 15, first sizes,
*   2026-12-22 06:53 UTC), so the drawn block's LSB is taken as 0.90 times
*   that of the schematic without loads. The pick follows whatever LSB the
*   block has: on that estimate it picks r = 0 at ff_hot (182 codes), 12 at
*   ss (about 180), 10 at ss_cold.
* - Switch 1 um x 0.13 um (it was 0.5 um before the legs). With the range
*   picked, every corner runs its timed edge at about the same LSB (1.5-1.6
*   ps), so the slow corners run their node a as fast as ff did with one
*   drive, through their weaker switches: at 0.5 um the plates lagged and
*   the curve bowed up (a convex bow: the low codes' steps short) by 2.2
*   ps end-to-middle over codes 32..224 at ss (r = 15) and 1.0 ps at tt (r
*   = 8), while at ff_hot (r = 1) it bowed down by 2.5 ps, from I3 (its
*   delay after node a crosses 0.45 V grows less than linearly with node
*   a's slowness: -3.6 ps of the bow, node a itself +1.1 ps). The nominal
*   INL about C0 at the picks read 0.98 / 1.57 / 1.65 ps (tt / ss /
*   ff_hot). A 1 um switch halves the lag (ss bow +0.4 ps) and adds its
*   channel to the unit (the LSB 30 % longer, so I2 and the legs grew by
*   1.3 too); the kit's length mismatch moves a bit's delay by 0.9 % at 1
*   um against 0.7 % at 0.5 um. See the failure note on the DTC's bow at
*   the picked range.
* - I3 is skewed (NMOS 8 um in 4 fingers, PMOS 4 um in 2: its DC trip is
*   0.54 V at tt, against 0.50 V for 4 / 1 um; a DC sweep of I3 alone,
*   2026-12-22 07:35 UTC), so node a is timed in the lower part of its
*   rise, where the switches still have 0.5 V or more of overdrive and the
*   plates keep up. Twice the earlier 4 / 1 um, and less skewed: a faster
*   I3 bends less on node a's fast edges, and a higher threshold lets the
*   plates lag a little more; with the 1 um switch the bow at ff_hot (r =
*   1) went from -2.23 to -1.19 ps and at ss (r = 15) from +0.37 to +0.35
*   ps (I2 4.16 um; first-run decks, codes 32..224, schematic without
*   loads, 2026-12-22 07:03-07:07 UTC; 12 / 6 um: -1.04 / +0.12 ps). It
*   adds ~10 fF of gate to node a, a fixed part of the delay.
*   I4 (NMOS 1 um, PMOS 6 um) drives out (~15 fF: PFD, flop, wire).
* - The range inputs are static: their inverters (0.15 / 0.3 um) only
*   hold rb_k; nothing times them.
*
* Equations and numbers. Delay per unit = dQ / I: the driver's PMOS (I2
* with the legs on) charges each unit's ~3 fF (capacitor plus switch
* channel and plate junction) to about where I3 switches, and I3 adds
* a share that grows with node a's slowness. The gain run measures the LSB
* at r = 0 (2.59 ps at tt: 109 codes a period) and the rule sets r = 7
* (184 codes). 1 / LSB against the range code, tt, drawn schematic (the
* bench's first-run deck at the codes 0, 32, ..., 224, 255, the LSB the
* slope over codes 32..224; 2026-12-22 07:08-07:21 UTC):
*   r              0       4       8       12      15
*   LSB (ps)       2.585   1.853   1.447   1.186   1.045
*   1 / LSB        0.3869  0.5396  0.6912  0.8431  0.9572
*   a (10.18 + r)  0.3869  0.5389  0.6909  0.8428  0.9572  (a = 0.0380 / ps)
* so 1 / LSB is a straight line in (c + r) with c = 10.18 at tt, within
* 0.2 %; from r = 0 and 15 alone, c = 10.18 at ff_hot and 9.79 at ss (the
* legs relatively stronger there): the rule's c = 10 puts its picks within
* 1-2 % of the gain it predicts.
* The longest delay at r = 0 (code 255 at ss: about 1.52 ns after the
* source's edge) does not fit inside the 1.5 ns high time of `in`, so the
* dtc bench reads the range row at the range picked (below); at r = 0 the
* span about C0 (codes up to ~165 at ss) ends by ~1.2 ns. Node a falls back
* and empties the plates within the 2.5 ns of low time that the bench
* leaves (I2's NMOS 4 um; with 2 um, 2.5 ns of low time left 1 % of the
* charge and bent the top codes by 5 ps, on the DTC before the legs).
* Unit capacitor: the kit's minimum MIM, 1.14 um square = 1.95 fF of area
* (1.5 fF/um^2) + 0.18 fF of edge (40 aF/um) = 2.13 fF. Bit k is one
* square MIM of 2^k * 2.13 fF solved with both terms (1.5 s^2 + 0.16 s):
* sides 1.140, 1.633, 2.332, 3.319, 4.716, 6.691, 9.484, 13.434 um, drawn
* on the kit's 5 nm grid (its *_Offgrid rules) as 1.145 (the kit's least
* MIM area is 1.30 um^2, MIM.f, which 1.14 um square misses by 0.0004),
* 1.635, 2.330, 3.320, 4.715, 6.690, 9.485, 13.435 um: bit 0 is 0.9 %
* larger, the others within 0.12 %, and the schematic takes the drawn
* sides. A single plate a bit gives the kit's mismatch its true area
* (sigma 1 % / sqrt(area in um^2)), where an m = 2^k instance would draw
* one value for all its copies; for the same reason the big bits'
* switches are 8 instances each (the kit draws its width and length
* deviations once an instance). At the fast corner only the area term
* falls by 10 %, so the bits' ratios move by < 0.15 LSB at the major
* carry.
*
* Figures (dtc bench: a gain run at r = 0 (codes 64..160), the pick, then
* at the pick the range, code 0 to 255, and the codes of the span about C0
* every 4th code with the codes before the carries into bits 5-7; with
* rafin_saff and rafin_pfd as load; tt / ss / ff / ss_cold / ff_hot).
* The LSB and the INL are read about the best-fit line over the measured
* codes that span 282 ps about the mid code C0 = 128
* (rafin.measure.inl_centred_sampled), no mismatch.
* (a) This schematic with its estimated wire loads (signoff/rafin.toml,
*     2026-12-22 07:22-07:30 UTC):
*     corner    r picked  K at r=0 (LSB)   codes a   LSB at    INL at   range at
*                                           period    the pick  the pick the pick
*     tt        7         107.27 (2.629)   181.34    1.555     0.148    395.0
*     ss        15        72.20 (3.906)    182.39    1.546     0.633    391.6
*     ff        1         163.61 (1.724)   180.13    1.566     0.533    398.7
*     ss_cold   13        79.43 (3.550)    184.95    1.525     0.868    387.8
*     ff_hot    1         161.51 (1.746)   178.15    1.583     0.778    403.8
*     (ps; the span 181-189 codes, 45-49 of them measured). Every code of
*     the span measured instead (the bench's sample codes at the pick, no
*     mismatch, 2026-12-22 07:58-08:02 UTC): ff_hot r = 1, INL 0.738 ps,
*     DNL 0.13 ps, LSB 1.582 ps; ss_cold r = 13, INL 0.811 ps, DNL 0.13 ps,
*     LSB 1.525 ps: the sampled figures read 0.04-0.06 ps higher (their
*     span ends up to 3 codes wider).
* (b) The schematic without loads, analog/rafin_dtc_drawn.spice (a copy of
*     signoff/rafin.toml with that schematic; 2026-12-22 07:10-07:13 UTC):
*     tt        7         108.88 (2.590)   184.15    1.531     0.229    389.1
*     ss        15        73.31 (3.847)    185.05    1.524     0.725    386.2
*     ff        1         166.13 (1.697)   182.94    1.542     0.524    392.6
*     ss_cold   13        80.52 (3.502)    187.39    1.505     0.862    382.8
*     ff_hot    1         163.94 (1.720)   180.92    1.559     0.758    397.7
*     Extracted, on the estimate above (the LSB 0.90 times these), the rule
*     would pick r = 5 / 12 / 0 / 10 / 0 for about 180 / 181 / 185 / 182 /
*     182 codes a period (each corner's own c: 10.18, 9.79, 10.18, 9.69,
*     10.18): an estimate, not a run.
* (c) Fixed range at tt, the schematic without loads (the bench's corner
*     codes with r held, 2026-12-22 07:15-07:18 UTC): r = 0, LSB 2.588 ps,
*     109.0 codes a period, INL 0.21 ps over codes 72..184, range 659.0
*     ps; r = 15, range 265.6 ps, short of one period (282 ps would be 270
*     codes), INL over codes 1..255 0.95 ps (0.60 ps from code 20, 0.38 ps
*     from code 37: the plates lag on the fastest edges of the lowest
*     codes). No corner picks r = 15 at tt.
* (d) Mismatch samples at tt, this schematic with its loads (signoff sim
*     signoff/rafin.toml dtc --corner tt, 16 samples, 2026-12-22
*     07:32-07:54 UTC; each sample its own gain run and pick: r = 7 in 13,
*     r = 6 in 3): INL about C0 0.159 to 0.649 ps over every code of the
*     span (the dtc_inl row: at most 2 ps), mean plus three sigma 0.790 ps;
*     LSB 1.522-1.609 ps, 175.3-185.3 codes a period, DNL 0.10-0.95 ps,
*     every sample monotonic (smallest step 0.70 ps); power 130.1-131.0 uW.
*     The DTC before the legs read 0.46 to 2.26 ps there, 2 of 16 above 2
*     ps, all five step-backs at the carry into bit 7 (CI run CI14, commit
*     3fd0944, 2026-12-21); its switches were one instance a bit.
* Run time: a corner 84-126 s of ngspice (76 000-80 000 Newton iterations,
* 22 000-23 000 time points: a gain run, a first run and a main run of
* 61-64 codes), against 15-20 s for the range alone at r = 0 before; a
* mismatch sample 226-243 s (196 000 iterations, 202-205 codes); three
* runs at once beside other work on the 8-core host.
*
* Device count: 103 MOS instances (8 in the 4 chain inverters, 8 in the 4
* range inverters, 8 leg devices, 47 switch instances, 32 in the 8
* two-inverter gate buffers) and 8 MIM; the m= multipliers are one
* instance each. Drawn (layout/rafin_dtc.py), each
* instance is one PCell of ng = m x ng fingers of the same finger width,
* and Magic extracts one MOS a finger; LVS (signoff/rafin_dtc.toml) merges
* parallel fingers into one device of their summed width, as it counts m.
*
* Files: the device lines are in analog/rafin_dtc_devices.spice, which this
* .subckt includes; this file adds the estimated wire loads below, which
* the main configuration (signoff/rafin.toml) simulates on this schematic.
* The drawn block's schematic, analog/rafin_dtc_drawn.spice, includes the
* same devices without the loads (LVS refuses ideal elements, and there
* the extracted wiring takes their place). Node names (x1, a, x3, g_k,
* p_k, q_k, rb_k) are those of one flat .subckt, as the benches probe them.
*
* Junction rule for every MOS (the kit's finger geometry): wf = w/ng, outer
* diffusions 0.34 um, shared inner ones 0.38 um; one finger: as = ad =
* w*0.34u, ps = pd = 2*(w+0.34u); two fingers: the drain takes the shared
* middle strip (ad = wf*0.38u, pd = 2*(wf+0.38u)), the source the outer
* two (as = w*0.34u, ps = 4*(wf+0.34u)); four fingers (S D S D S): the
* source the two outer strips and the middle one (as = wf*1.06u, ps =
* 4*(wf+0.34u) + 2*(wf+0.38u)), the drain the two others (ad = wf*0.76u,
* pd = 4*(wf+0.38u)). XM4p's pd follows the rule now (6.76u; it read
* 7.36u).
* Estimated wire loads: 1 fF on the short nets of the chain, 4 fF on node
* a (it spans the switch array and the legs' drains), 0.05 fF a unit on
* each gate line, each plate and each leg's middle node q_k (2^k * 0.05
* fF, so the wires scale with the bits too); rb_k is static and carries
* none.

.subckt rafin_dtc in out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdd vss

* ---- devices: chain, switched capacitors, gate buffers (one file, which
* analog/rafin_dtc_drawn.spice includes too) ------------------------------
.include rafin_dtc_devices.spice

* ---- estimated wire loads -------------------------------------------------
Cw_x1 x1 vss 1f
Cw_a a vss 4f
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
Cw_q0 q0 vss 0.05f
Cw_q1 q1 vss 0.1f
Cw_q2 q2 vss 0.2f
Cw_q3 q3 vss 0.4f
.ends rafin_dtc
