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
* unit two series PMOS fingers of 1.04 um: the switch (gate rb_k, source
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
*   drive (1.56 ps at ff_hot to 3.63 ps at ss at r = 0, extracted), while the
*   LMS and the fractional spur want one VCO period (282 ps) to span
*   170-195 codes everywhere (an LSB of 1.45-1.66 ps; a gain started 30 %
*   high still within 255 codes). The legs add drive in 16 steps; the
*   logic measures its gain K (codes a period) at one range r and sets the
*   r' whose K (10 + r') / (10 + r) is nearest 182 (rafin.dtc_range). A
*   leg's two series fingers (switch and driver) keep the switch out of
*   the timed path's gate (x1 drives the drivers alone) and let the unit's
*   drive be set by one finger width for all legs.
* - Sizes of the range, set on the drawn block's extraction (the rows
*   judge the extraction). I2's PMOS (4.9 um, range 0's drive) sets the
*   weakest range at the fast corners: ff and ff_hot pick r = 0 with 183
*   and 181 codes a period, under the 195 asked (a gain started 30 % high
*   then needs 238 codes); the leg finger (1.04 um) gives each unit about
*   a tenth of I2's drive, so full drive (r = 15) is some 2.5 times r =
*   0's and ss, the slowest corner, picks r = 13 (183 codes); see the
*   figures below. The schematic's first sizes (I2 4.5 um, legs 0.95 um)
*   had been set on an estimate of the extraction's LSB (0.90 times the
*   schematic's); the drawn block's grown MIMs (below) made its LSB longer
*   than that estimate, and I2 and the legs were scaled by 1.09 for it.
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
* The longest delay at r = 0 (code 255 at ss: 1.21 ns after the DTC's
* input edge, extracted) ends inside the 1.5 ns high time of `in`, so the
* dtc bench reads the range row at r = 0, the most range. Node a falls back
* and empties the plates within the 2.5 ns of low time that the bench
* leaves (I2's NMOS 4 um; with 2 um, 2.5 ns of low time left 1 % of the
* charge and bent the top codes by 5 ps, on the DTC before the legs).
* Unit capacitor: the kit's minimum MIM, 1.145 um square on the kit's 5 nm
* grid (its *_Offgrid rules; the least MIM area is 1.30 um^2, MIM.f):
* 1.97 fF of area (1.5 fF/um^2) + 0.18 fF of edge (40 aF/um). With bit k's
* MIM at 2^k units' area (sides 1.145, 1.635, 2.330, 3.320, 4.715, 6.690,
* 9.485, 13.435 um) the drawn block came out bent: each bit's plate net
* carries a fixed wiring load whatever its size (its via stack to
* TopMetal1, its strap and its piece of the plate bus, about 1 fF to vss
* on p0..p3 in the extraction), so the small bits weighed more a unit
* (bit 0 2.59 ps, bit 7 2.00 ps at tt) and the extracted DTC stepped back
* at every carry into bits 5-7 (the failure note on the plates' fixed
* load). Bits 1-7's MIMs are grown so that each bit weighs 2^k times bit
* 7's unit on the extraction, from the bits' weights fitted by least
* squares to every code at tt and r = 0, in four rounds of the drawing and
* the dtc bench's every-code deck (2026-12-22 07:17-08:08 UTC): sides
* 1.145, 1.685, 2.510, 3.660, 5.280, 7.545, 10.765, 15.310 um (layout/
* rafin_dtc.py's CAP_SIDE; the schematic takes the drawn sides). Bit 0
* cannot shrink below the kit's least MIM and stays some 10 % heavier
* than bit 7's unit (0.2 ps at r = 0, tt), and with that and the curve's
* bow the step from code 127 to 128 at the picks read 0.94 / 1.43 / 0.34 /
* 1.51 / 0.42 ps (tt / ss / ff / ss_cold / ff_hot) against LSBs of 1.52-
* 1.60 ps (the fixed wiring weighs relatively more where the MIM is 10 %
* thinner, ff), and two of the first twelve mismatch samples at tt stepped
* back there (-0.18, -0.30 ps; 2026-12-22 08:12-08:27 UTC); bit 7's side
* is therefore 25 nm longer (15.310 um, 0.33 % more capacitance, about 1 ps
* at r = 0, tt), which puts that step near one LSB at tt. A single plate a bit gives the kit's mismatch its true area
* (sigma 1 % / sqrt(area in um^2)), where an m = 2^k instance would draw
* one value for all its copies; for the same reason the big bits'
* switches are 8 instances each (the kit draws its width and length
* deviations once an instance). At the fast corner only the area term
* falls by 10 %, so the bits' ratios move by < 0.15 LSB at the major
* carry.
*
* Figures of the drawn block, extracted (capacitance only, its parallel
* fingers folded into m= instances: rafin.netlist; dtc bench, a gain run at
* r = 0, the pick, then at the pick the span's codes, every 4th with those
* before the carries; signoff sim signoff/rafin.toml dtc --corner
* tt,ss,ff,ss_cold,ff_hot --samples 0, 2026-12-22 08:09-08:12 UTC):
*     corner    r picked  K at r=0 (LSB)   codes a   LSB at    INL at   range
*                                           period    the pick  the pick at r = 0
*     tt        5         117.61 (2.398)   176.29    1.600     0.467    610.8
*     ss        13        77.76 (3.626)    182.86    1.542     0.928    927.2
*     ff        0         183.03 (1.541)   183.17    1.540     0.721    392.9
*     ss_cold   11        86.62 (3.256)    186.12    1.515     1.004    831.1
*     ff_hot    0         180.24 (1.565)   180.69    1.561     0.926    399.3
*     (ps; dtc_range, at least 300 ps, is read at r = 0, the most range)
*     Mismatch, 16 samples at tt (CI run CI19, each sample its own gain
*     run and pick, the switches kept as 8 instances a big bit): INL about
*     C0 0.41 to 1.03 ps (the dtc_inl row: at most 2 ps), mean plus three
*     sigma 1.30 ps; every sample monotonic, the least step 0.12 ps (the
*     carry into bit 7); picks 5 and 6, 176.3-187.4 codes a period.
* Figures of the schematic at its first sizes (I2 4.5 um, legs 0.95 um,
* MIMs of 2^k units; dtc bench: a gain run at r = 0 (codes 64..160), the pick, then
* at the pick the range, code 0 to 255, and the codes of the span about C0
* every 4th code with the codes before the carries into bits 5-7; with
* rafin_saff and rafin_pfd as load; tt / ss / ff / ss_cold / ff_hot).
* The LSB and the INL are read about the best-fit line over the measured
* codes that span 282 ps about the mid code C0 = 128
* (rafin.measure.inl_centred_sampled), no mismatch.
* (a) The schematic with the estimated wire loads it then carried (signoff/rafin.toml,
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
* (b) The schematic without loads (then analog/rafin_dtc_drawn.spice; a copy of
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
* Drawn: layout/rafin_dtc.py draws this schematic, so it carries no
* estimated wire loads (LVS refuses ideal elements, and the extraction's
* wiring takes their place); both configurations (signoff/rafin.toml and
* signoff/rafin_dtc.toml) simulate the extraction. Node names (x1, a, x3,
* g_k, p_k, q_k, rb_k) are those of one flat .subckt, as the benches probe
* them.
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

.subckt rafin_dtc in out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdd vss

* ---- chain -------------------------------------------------------------
* I1: input buffer, 2 / 4 um: ~8 fF on the MMD's 1 / 2 um output stage,
* and a sharp edge into the gates of I2 and the range legs' drivers
XM1n x1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1p x1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* I2: the driver of node a. Its PMOS (4.9 um, range 0's drive) and the
* range legs below set the LSB; NMOS 4 um empties node a and the plates
* after the falling edge
XM2n a x1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2p a x1 vdd vdd sg13_lv_pmos w=4.9u l=0.13u ng=2 as=1.666p ad=0.931p ps=11.16u pd=5.66u

* ---- range legs on node a: leg k = 2^k units ------------------------------
* a unit: two series PMOS fingers of 1.04 um, the switch (gate rb_k,
* source vdd, drain q_k) and the driver (gate x1, source q_k, drain a),
* each leg one instance of m = 2^k a device; leg k is on when r_k = 1
* (rb_k = 0). A unit adds a tenth of I2's PMOS drive (RANGE_C = 10).
* Each range input has an inverter (0.15 / 0.3 um, static) to rb_k.
XMr0n rb0 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr0p rb0 r0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr1n rb1 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr1p rb1 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr2n rb2 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr2p rb2 r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr3n rb3 r3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr3p rb3 r3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl0s q0 rb0 vdd vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XMl0d a x1 q0 vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XMl1s q1 rb1 vdd vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=2 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XMl1d a x1 q1 vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=2 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XMl2s q2 rb2 vdd vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=4 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XMl2d a x1 q2 vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=4 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XMl3s q3 rb3 vdd vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=8 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
XMl3d a x1 q3 vdd sg13_lv_pmos w=1.04u l=0.13u ng=1 m=8 as=0.3536p ad=0.3536p ps=2.76u pd=2.76u
* I3: skewed low (NMOS 8 um in 4 fingers, PMOS 4 um in 2; DC trip 0.54 V
* at tt)
XM3n x3 a vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM3p x3 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* I4: output, PMOS 6 um for the rising (timed) edge into ~15 fF
XM4n out x3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4p out x3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* ---- switched capacitors on node a: bit k = 2^k units -------------------
* switch: 1 um x 0.13 um, one finger (as = ad = 0.34p, ps = pd = 2.68u);
* bit k is min(2^k, 8) instances of m = 2^k / min(2^k, 8), so that the
* kit's width and length deviations, drawn once an instance, fall on 8
* groups of the big bits' switches apart (bits 0..3: one finger an
* instance; bits 4..7: 8 instances of m = 2, 4, 8, 16)
* capacitor: square MIM, one a bit, 2^k units' worth of bit 7's unit with the
* drawn plate wiring counted (sides from layout/rafin_dtc.py's CAP_SIDE: bit 0
* at the kit's least MIM, bits 1-7 grown for their plates' fixed wiring load)
XMs0_0 a g0 p0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0 p0 vss cap_cmim w=1.145u l=1.145u
XMs1_0 a g1 p1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_1 a g1 p1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1 p1 vss cap_cmim w=1.685u l=1.685u
XMs2_0 a g2 p2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_1 a g2 p2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_2 a g2 p2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_3 a g2 p2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2 p2 vss cap_cmim w=2.510u l=2.510u
XMs3_0 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_1 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_2 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_3 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_4 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_5 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_6 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_7 a g3 p3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3 p3 vss cap_cmim w=3.660u l=3.660u
XMs4_0 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4_1 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4_2 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4_3 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4_4 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4_5 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4_6 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4_7 a g4 p4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4 p4 vss cap_cmim w=5.280u l=5.280u
XMs5_0 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5_1 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5_2 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5_3 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5_4 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5_5 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5_6 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5_7 a g5 p5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5 p5 vss cap_cmim w=7.545u l=7.545u
XMs6_0 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6_1 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6_2 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6_3 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6_4 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6_5 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6_6 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6_7 a g6 p6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6 p6 vss cap_cmim w=10.765u l=10.765u
XMs7_0 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7_1 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7_2 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7_3 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7_4 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7_5 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7_6 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7_7 a g7 p7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7 p7 vss cap_cmim w=15.310u l=15.310u

* ---- gate buffers: d_k -> e_k -> g_k -------------------------------------
* first inverter 0.15 / 0.3 um (as=ad=0.051p ps=pd=0.98u; 0.102p, 1.28u),
* m = 1, 1, 1, 1, 2, 4, 8, 16; output inverter 0.15 / 0.3 um, m = 2^k;
* one instance an inverter a bit
XMb0n e0 d0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb0p e0 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg0n g0 e0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg0p g0 e0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1n e1 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb1p e1 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg1n g1 e1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg1p g1 e1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2n e2 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb2p e2 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg2n g2 e2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg2p g2 e2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3n e3 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb3p e3 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg3n g3 e3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg3p g3 e3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4n e4 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb4p e4 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg4n g4 e4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg4p g4 e4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5n e5 d5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb5p e5 d5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg5n g5 e5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg5p g5 e5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6n e6 d6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb6p e6 d6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg6n g6 e6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg6p g6 e6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb7n e7 d7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb7p e7 d7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg7n g7 e7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=128 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMg7p g7 e7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rafin_dtc
