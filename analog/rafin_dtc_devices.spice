* rafin_dtc's devices: the body of .subckt rafin_dtc (in out d0 d1 d2 d3 d4
* d5 d6 d7 r0 r1 r2 r3 vdd vss), with no .subckt line of its own. Two files include it
* inside that .subckt line: analog/rafin_dtc.spice (the schematic with its
* estimated wire loads, which the main configuration simulates) and
* analog/rafin_dtc_drawn.spice (the same devices alone, the schematic that
* the drawn block's LVS matches). The design, the sizes and their reasons
* are in the header of analog/rafin_dtc.spice.

* ---- chain -------------------------------------------------------------
* I1: input buffer, 2 / 4 um: ~8 fF on the MMD's 1 / 2 um output stage,
* and a sharp edge into I2's 8 um of gate
XM1n x1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1p x1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* I2: the driver of node a. Its PMOS (3.2 um, range 0's drive) and the
* range legs below set the LSB; NMOS 4 um empties node a and the plates
* after the falling edge
XM2n a x1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2p a x1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.98u

* ---- range legs on node a: leg k = 2^k units ------------------------------
* (first sizes, to be set by simulation) a unit: two series PMOS fingers
* of 0.64 um, the switch (gate rb_k, source vdd) and the driver (gate x1,
* drain a); leg k is on when r_k = 1 (rb_k = 0). Each range input has an
* inverter (0.15 / 0.3 um) to rb_k.
XMr0n rb0 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr0p rb0 r0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr1n rb1 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr1p rb1 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr2n rb2 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr2p rb2 r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMr3n rb3 r3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMr3p rb3 r3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl0s q0 rb0 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMl0d a x1 q0 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMl1s q1 rb1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=2 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMl1d a x1 q1 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=2 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMl2s q2 rb2 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=4 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMl2d a x1 q2 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=4 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMl3s q3 rb3 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=8 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMl3d a x1 q3 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 m=8 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
* I3: skewed low (NMOS 4 um, PMOS 1 um), switches near 0.45 V
XM3n x3 a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM3p x3 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* I4: output, PMOS 6 um for the rising (timed) edge into ~15 fF
XM4n out x3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4p out x3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=7.36u

* ---- switched capacitors on node a: bit k = 2^k units -------------------
* switch: 0.5 um x 0.13 um, one finger, m = 2^k (as = ad = 0.17p, ps = pd = 1.68u)
* capacitor: square MIM, 2^k units' worth of bit 7's unit with the drawn
* plate wiring counted (sides from layout/rafin_dtc.py's CAP_SIDE: bit 0 at the
* kit's least MIM, bits 1-7 grown for their plates' fixed wiring load)
XMs0 a g0 p0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0 p0 vss cap_cmim w=1.145u l=1.145u
XMs1 a g1 p1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1 p1 vss cap_cmim w=1.735u l=1.735u
XMs2 a g2 p2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2 p2 vss cap_cmim w=2.560u l=2.560u
XMs3 a g3 p3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3 p3 vss cap_cmim w=3.695u l=3.695u
XMs4 a g4 p4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4 p4 vss cap_cmim w=5.305u l=5.305u
XMs5 a g5 p5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5 p5 vss cap_cmim w=7.565u l=7.565u
XMs6 a g6 p6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6 p6 vss cap_cmim w=10.780u l=10.780u
XMs7 a g7 p7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC7 p7 vss cap_cmim w=15.285u l=15.285u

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

