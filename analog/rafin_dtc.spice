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
* driver. Every unit has the same switch (one 1 um finger), the same share
* of gate driver (0.15 / 0.3 um) and the same capacitance (area and edge
* both counted, see below), so every unit has the same R*C and the delay
* depends on the number of units switched in, not on which bits hold them.
* The units are grouped into instances of at most 8 (bits 4, 5) or 4
* (bits 6, 7) units, each group with its own switch instance, plate and
* MIM: bit 4 is 2 groups of 8, bit 5 4 of 8, bit 6 16 of 4, bit 7 32 of 4
* (bits 0 to 3 are one group each). The kit draws a device's width and
* length deviations (4 nm, 2 nm) once per instance whatever its m, and one
* 2 nm deviation moves a group's delay by ~0.9 % (1 um switches); as one
* instance, bit 7 (128 units, ~290 ps) moved by ~2.6 ps, more than an LSB,
* so a mismatch sample could step back at code 128 (see the DTC failure
* notes). Split in 32 groups its deviations average to ~0.5 ps, and bit 6
* in 16 groups to ~0.35 ps.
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
* - Switch 1 um x 0.13 um. An on-plate lags node a through its switch by
*   R*C times node a's slope, so a unit counts for less on the fast edges
*   of the low codes; with 0.5 um switches the low codes' steps were 4 %
*   short, a bow of 1.4 ps INL over the 282 ps span. The 1 um switch halves
*   R, and its off-state junctions (~0.6 fF a unit) add a fixed load on
*   node a that slows the fast edges: the lag then grows almost linearly
*   with the code and the bow fell to +-0.15 ps about the line over codes
*   0 to 127 (a run of 21 codes).
* - Four stages sharing the units, as the delay line in "Digital
*   Enhancement Techniques for Fractional-N Frequency Synthesizers"
*   (section 2.4.3) does, were tried with 0.5 um switches: each stage's
*   node repeats the plate-lag bow, so four of them bent the curve by
*   +-1.8 ps (21 codes), and the run cost 1.7 times as much a nanosecond.
*   The single loaded node with wide switches is straighter.
* - The gates are driven by a buffer per bit, scaled with the bit (the
*   output inverter m = 2^k). Driven straight from the code lines through
*   a logic gate's 500 ohm, the on-switches' gates bootstrapped with the
*   channel as node a rose, and the bigger bits (bigger gate, slower RC)
*   kept more of it: bit 5 came out 1.3 ps, bit 6 3.3 ps and bit 7 3 ps
*   heavier than binary. Scaled drivers give every unit the same gate RC.
*   The buffer's first inverter (0.15 / 0.3 um, m = 1, 1, 1, 1, 2, 4, 8,
*   16) only sets how fast a code change settles (bit 7: 128 gates of
*   ~1 fF behind 16 parallel 0.15 um NMOS, ~80 ps by estimate).
* - I3 is skewed (NMOS 4 um, PMOS 1 um: it switches near 0.45 V on a rising
*   input), so node a is timed in the lower part of its rise, where the
*   switches still have 0.5 V or more of overdrive and the plates keep up.
*   It is strong for the slow input it sees (up to ~1 ps/mV at code 255).
*   I4 (NMOS 1 um, PMOS 6 um) drives out (~15 fF: PFD, flop, wire).
*
* Equations and numbers (tt). Delay per unit = dQ / I: the driver's PMOS
* (5.4 um, about 1.3 mA in saturation) charges each unit's ~3.2 fF
* (capacitor plus switch channel and plate junction) to the ~0.45 V where
* I3 switches, and I3 adds a share that grows with node a's slowness:
*   LSB ~ 2.24 ps, so 255 codes give ~565 ps at tt. The fast corner
*   (1.26 V, -40 C, fast MOS, MIM -10 %) runs the chain ~1.55 times
*   faster, so the range there is ~365 ps against the 300 ps asked (an
*   extracted layout only slows the chain, which adds range); the 282 ps
*   of one VCO period at 3.55 GHz are ~126 codes at tt (bit 7 outside the
*   span) and ~190 codes at ff.
*   The longest delay (~0.85 ns at tt, ~1.25 ns at ss) ends inside the
*   1.5 ns high time of `in`, and node a falls back and empties the plates
*   within the 2.5 ns of low time that the bench leaves (I2's NMOS 4 um;
*   with 2 um, 2.5 ns of low time left 1 % of the charge and bent the top
*   codes by 5 ps).
* Unit capacitor: the kit's minimum MIM, 1.14 um square = 1.95 fF of area
* (1.5 fF/um^2) + 0.18 fF of edge (40 aF/um) = 2.13 fF. A group of g units
* is one square MIM of g * 2.13 fF solved with both terms (1.5 s^2 +
* 0.16 s): sides 1.140, 1.633, 2.331, 3.318 um for 1, 2, 4, 8 units. The
* kit's MIM mismatch is 1 % / sqrt(area in um^2) per instance, so the
* groups of a bit together keep the bit's whole area (bit 7: 0.08 %). At
* the fast corner only the area term falls by 10 %, so the groups' ratios
* move by < 0.15 LSB at the major carry.
*
* Figures (dtc_tb_inl with rafin_saff and rafin_pfd as load, schematic,
* no mismatch; `signoff sim signoff/rafin.toml dtc --corner C --samples 0`
* runs of 2026-12-19; tt / ff / ss):
*   range (code 255 - code 0)   562.3 / 368.0 / 832.5 ps
*   LSB (best-fit slope)         2.231 / 1.456 / 3.287 ps
*   codes in the 282 ps span      128 / 195 / 87
*   INL over that span           0.21 / 1.10 / 0.45 ps; the ff span
*                                reaches code 194, where the steps are
*                                ~4 % shorter than at the low codes (not
*                                isolated; most likely I3 switching
*                                earlier on the slower top-code ramps)
*   DNL over that span           0.04 / 0.07 / 0.08 ps; monotonic at all
*                                three
*   delay of code 0              281 / 192 / 408 ps
*   power at 125 MHz             117 / 129 / 104 uW (mean over the 256
*                                codes)
* With mismatch (tt, signoff's fixed seeds, --samples 16): see the README
* and signoff/pending for the samples run.
*
* Device count: 98 MOS (4 chain inverters, 58 switch groups, 8 two-inverter
* gate buffers) and 58 MIM.
*
* Junction rule for every MOS (the kit's finger geometry): wf = w/ng, outer
* diffusions 0.34 um, shared inner ones 0.38 um; one finger: as = ad =
* w*0.34u, ps = pd = 2*(w+0.34u); two fingers: the drain takes the shared
* middle strip (ad = wf*0.38u, pd = 2*(wf+0.38u)).
* Estimated wire loads: 1 fF on the short nets of the chain, 4 fF on node
* a (it spans the switch array, now 58 groups), 0.05 fF a unit on each gate
* line and each plate (so the wires scale with the units too).

.subckt rafin_dtc in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* ---- chain -------------------------------------------------------------
* I1: input buffer, 2 / 4 um: ~8 fF on the MMD's 1 / 2 um output stage,
* and a sharp edge into I2's 9.4 um of gate
XM1n x1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1p x1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* I2: the driver of node a. PMOS 5.4 um sets the LSB (2.24 ps at tt); NMOS
* 4 um empties node a and the plates after the falling edge
XM2n a x1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2p a x1 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u
* I3: skewed low (NMOS 4 um, PMOS 1 um), switches near 0.45 V
XM3n x3 a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM3p x3 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* I4: output, PMOS 6 um for the rising (timed) edge into ~15 fF
XM4n out x3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4p out x3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=7.36u

* ---- switched capacitors on node a: bit k = 2^k units in groups ---------
* switch: 1 um x 0.13 um, one finger, m = units of the group (as = ad =
* 0.34p, ps = pd = 2.68u); capacitor: square MIM of (units) * 2.13 fF;
* plate wire 0.05 fF a unit
* bit 0: 1 unit, 1 instance of 1 (MIM 1.139 um square)
XMs0_0 a g0 p0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0_0 p0_0 vss cap_cmim w=1.140u l=1.140u
Cw_p0_0 p0_0 vss 0.05f
* bit 1: 2 units, 1 instance of 2 (MIM 1.633 um square)
XMs1_0 a g1 p1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1_0 p1_0 vss cap_cmim w=1.633u l=1.633u
Cw_p1_0 p1_0 vss 0.1f
* bit 2: 4 units, 1 instance of 4 (MIM 2.331 um square)
XMs2_0 a g2 p2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_0 p2_0 vss cap_cmim w=2.331u l=2.331u
Cw_p2_0 p2_0 vss 0.2f
* bit 3: 8 units, 1 instance of 8 (MIM 3.318 um square)
XMs3_0 a g3 p3_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_0 p3_0 vss cap_cmim w=3.318u l=3.318u
Cw_p3_0 p3_0 vss 0.4f
* bit 4: 16 units, 2 instances of 8 (MIM 3.318 um square)
XMs4_0 a g4 p4_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_0 p4_0 vss cap_cmim w=3.318u l=3.318u
Cw_p4_0 p4_0 vss 0.4f
XMs4_1 a g4 p4_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_1 p4_1 vss cap_cmim w=3.318u l=3.318u
Cw_p4_1 p4_1 vss 0.4f
* bit 5: 32 units, 4 instances of 8 (MIM 3.318 um square)
XMs5_0 a g5 p5_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_0 p5_0 vss cap_cmim w=3.318u l=3.318u
Cw_p5_0 p5_0 vss 0.4f
XMs5_1 a g5 p5_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_1 p5_1 vss cap_cmim w=3.318u l=3.318u
Cw_p5_1 p5_1 vss 0.4f
XMs5_2 a g5 p5_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_2 p5_2 vss cap_cmim w=3.318u l=3.318u
Cw_p5_2 p5_2 vss 0.4f
XMs5_3 a g5 p5_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_3 p5_3 vss cap_cmim w=3.318u l=3.318u
Cw_p5_3 p5_3 vss 0.4f
* bit 6: 64 units, 16 instances of 4 (MIM 2.331 um square)
XMs6_0 a g6 p6_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_0 p6_0 vss cap_cmim w=2.331u l=2.331u
Cw_p6_0 p6_0 vss 0.2f
XMs6_1 a g6 p6_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_1 p6_1 vss cap_cmim w=2.331u l=2.331u
Cw_p6_1 p6_1 vss 0.2f
XMs6_2 a g6 p6_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_2 p6_2 vss cap_cmim w=2.331u l=2.331u
Cw_p6_2 p6_2 vss 0.2f
XMs6_3 a g6 p6_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_3 p6_3 vss cap_cmim w=2.331u l=2.331u
Cw_p6_3 p6_3 vss 0.2f
XMs6_4 a g6 p6_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_4 p6_4 vss cap_cmim w=2.331u l=2.331u
Cw_p6_4 p6_4 vss 0.2f
XMs6_5 a g6 p6_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_5 p6_5 vss cap_cmim w=2.331u l=2.331u
Cw_p6_5 p6_5 vss 0.2f
XMs6_6 a g6 p6_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_6 p6_6 vss cap_cmim w=2.331u l=2.331u
Cw_p6_6 p6_6 vss 0.2f
XMs6_7 a g6 p6_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_7 p6_7 vss cap_cmim w=2.331u l=2.331u
Cw_p6_7 p6_7 vss 0.2f
XMs6_8 a g6 p6_8 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_8 p6_8 vss cap_cmim w=2.331u l=2.331u
Cw_p6_8 p6_8 vss 0.2f
XMs6_9 a g6 p6_9 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_9 p6_9 vss cap_cmim w=2.331u l=2.331u
Cw_p6_9 p6_9 vss 0.2f
XMs6_10 a g6 p6_10 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_10 p6_10 vss cap_cmim w=2.331u l=2.331u
Cw_p6_10 p6_10 vss 0.2f
XMs6_11 a g6 p6_11 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_11 p6_11 vss cap_cmim w=2.331u l=2.331u
Cw_p6_11 p6_11 vss 0.2f
XMs6_12 a g6 p6_12 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_12 p6_12 vss cap_cmim w=2.331u l=2.331u
Cw_p6_12 p6_12 vss 0.2f
XMs6_13 a g6 p6_13 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_13 p6_13 vss cap_cmim w=2.331u l=2.331u
Cw_p6_13 p6_13 vss 0.2f
XMs6_14 a g6 p6_14 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_14 p6_14 vss cap_cmim w=2.331u l=2.331u
Cw_p6_14 p6_14 vss 0.2f
XMs6_15 a g6 p6_15 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6_15 p6_15 vss cap_cmim w=2.331u l=2.331u
Cw_p6_15 p6_15 vss 0.2f
* bit 7: 128 units, 32 instances of 4 (MIM 2.331 um square)
XMs7_0 a g7 p7_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_0 p7_0 vss cap_cmim w=2.331u l=2.331u
Cw_p7_0 p7_0 vss 0.2f
XMs7_1 a g7 p7_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_1 p7_1 vss cap_cmim w=2.331u l=2.331u
Cw_p7_1 p7_1 vss 0.2f
XMs7_2 a g7 p7_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_2 p7_2 vss cap_cmim w=2.331u l=2.331u
Cw_p7_2 p7_2 vss 0.2f
XMs7_3 a g7 p7_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_3 p7_3 vss cap_cmim w=2.331u l=2.331u
Cw_p7_3 p7_3 vss 0.2f
XMs7_4 a g7 p7_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_4 p7_4 vss cap_cmim w=2.331u l=2.331u
Cw_p7_4 p7_4 vss 0.2f
XMs7_5 a g7 p7_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_5 p7_5 vss cap_cmim w=2.331u l=2.331u
Cw_p7_5 p7_5 vss 0.2f
XMs7_6 a g7 p7_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_6 p7_6 vss cap_cmim w=2.331u l=2.331u
Cw_p7_6 p7_6 vss 0.2f
XMs7_7 a g7 p7_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_7 p7_7 vss cap_cmim w=2.331u l=2.331u
Cw_p7_7 p7_7 vss 0.2f
XMs7_8 a g7 p7_8 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_8 p7_8 vss cap_cmim w=2.331u l=2.331u
Cw_p7_8 p7_8 vss 0.2f
XMs7_9 a g7 p7_9 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_9 p7_9 vss cap_cmim w=2.331u l=2.331u
Cw_p7_9 p7_9 vss 0.2f
XMs7_10 a g7 p7_10 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_10 p7_10 vss cap_cmim w=2.331u l=2.331u
Cw_p7_10 p7_10 vss 0.2f
XMs7_11 a g7 p7_11 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_11 p7_11 vss cap_cmim w=2.331u l=2.331u
Cw_p7_11 p7_11 vss 0.2f
XMs7_12 a g7 p7_12 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_12 p7_12 vss cap_cmim w=2.331u l=2.331u
Cw_p7_12 p7_12 vss 0.2f
XMs7_13 a g7 p7_13 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_13 p7_13 vss cap_cmim w=2.331u l=2.331u
Cw_p7_13 p7_13 vss 0.2f
XMs7_14 a g7 p7_14 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_14 p7_14 vss cap_cmim w=2.331u l=2.331u
Cw_p7_14 p7_14 vss 0.2f
XMs7_15 a g7 p7_15 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_15 p7_15 vss cap_cmim w=2.331u l=2.331u
Cw_p7_15 p7_15 vss 0.2f
XMs7_16 a g7 p7_16 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_16 p7_16 vss cap_cmim w=2.331u l=2.331u
Cw_p7_16 p7_16 vss 0.2f
XMs7_17 a g7 p7_17 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_17 p7_17 vss cap_cmim w=2.331u l=2.331u
Cw_p7_17 p7_17 vss 0.2f
XMs7_18 a g7 p7_18 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_18 p7_18 vss cap_cmim w=2.331u l=2.331u
Cw_p7_18 p7_18 vss 0.2f
XMs7_19 a g7 p7_19 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_19 p7_19 vss cap_cmim w=2.331u l=2.331u
Cw_p7_19 p7_19 vss 0.2f
XMs7_20 a g7 p7_20 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_20 p7_20 vss cap_cmim w=2.331u l=2.331u
Cw_p7_20 p7_20 vss 0.2f
XMs7_21 a g7 p7_21 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_21 p7_21 vss cap_cmim w=2.331u l=2.331u
Cw_p7_21 p7_21 vss 0.2f
XMs7_22 a g7 p7_22 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_22 p7_22 vss cap_cmim w=2.331u l=2.331u
Cw_p7_22 p7_22 vss 0.2f
XMs7_23 a g7 p7_23 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_23 p7_23 vss cap_cmim w=2.331u l=2.331u
Cw_p7_23 p7_23 vss 0.2f
XMs7_24 a g7 p7_24 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_24 p7_24 vss cap_cmim w=2.331u l=2.331u
Cw_p7_24 p7_24 vss 0.2f
XMs7_25 a g7 p7_25 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_25 p7_25 vss cap_cmim w=2.331u l=2.331u
Cw_p7_25 p7_25 vss 0.2f
XMs7_26 a g7 p7_26 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_26 p7_26 vss cap_cmim w=2.331u l=2.331u
Cw_p7_26 p7_26 vss 0.2f
XMs7_27 a g7 p7_27 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_27 p7_27 vss cap_cmim w=2.331u l=2.331u
Cw_p7_27 p7_27 vss 0.2f
XMs7_28 a g7 p7_28 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_28 p7_28 vss cap_cmim w=2.331u l=2.331u
Cw_p7_28 p7_28 vss 0.2f
XMs7_29 a g7 p7_29 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_29 p7_29 vss cap_cmim w=2.331u l=2.331u
Cw_p7_29 p7_29 vss 0.2f
XMs7_30 a g7 p7_30 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_30 p7_30 vss cap_cmim w=2.331u l=2.331u
Cw_p7_30 p7_30 vss 0.2f
XMs7_31 a g7 p7_31 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7_31 p7_31 vss cap_cmim w=2.331u l=2.331u
Cw_p7_31 p7_31 vss 0.2f

* ---- gate buffers: d_k -> e_k -> g_k -------------------------------------
* first inverter 0.15 / 0.3 um (as=ad=0.051p ps=pd=0.98u; 0.102p, 1.28u),
* m = 1, 1, 1, 1, 2, 4, 8, 16; output inverter 0.15 / 0.3 um, m = 2^k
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
.ends rafin_dtc
