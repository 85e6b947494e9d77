* rafin_dtc's devices: the body of .subckt rafin_dtc (in out d0 d1 d2 d3 d4
* d5 d6 d7 r0 r1 r2 r3 vdd vss), with no .subckt line of its own. Two files include it
* inside that .subckt line: analog/rafin_dtc.spice (the schematic with its
* estimated wire loads, which the main configuration simulates) and
* analog/rafin_dtc_drawn.spice (the same devices alone, the schematic that
* the drawn block's LVS matches). The design, the sizes and their reasons
* are in the header of analog/rafin_dtc.spice.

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
XC7 p7 vss cap_cmim w=15.285u l=15.285u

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
