* rafin_mmd: the multi-modulus divider, ratio 16 + p0 + 2 p1 + 4 p2 + 8 p3
* (28, 29, 30 in use), switching from one cycle to the next; the level above
* the leaf cells, included by the benches that need it (not a cell of
* signoff).
*
* Ports: fin p0 p1 p2 p3 out vdd vss
*   fin     the divider buffer's rail-to-rail output (rafin_divbuf out)
*   p0..p3  the ratio code from the logic (rtl/rafin_accum.sv), bit 0 first
*   out     the divided clock: to the DTC's input (rafin_dtc, about 5 fF)
*           and the logic's clock (clk_div); its rising edge is the timed edge
*
* Topology. Four 2/3 cells in a Vaucher chain (the modulus-control chain of
* "Digital Enhancement Techniques for Fractional-N Frequency Synthesizers",
* section 3.4): cell i is clocked by cell i-1's fout, gets p_i and, as modin,
* cell i+1's modout; the last cell's modin is tied high. Cell 0 is the TSPC
* cell with its retiming flop (rafin_div23_tspc), cell 1 a TSPC cell
* (rafin_div23_tspc1, a leaf cell of its own), cells 2 and 3 the static ones (rafin_div23).
* Each cell divides by 2, and by 3 once a division period when its p is 1,
* so the period is 16 + p0 + 2 p1 + 4 p2 + 8 p3 fin periods.
*   Why cell 1 is TSPC: at ss and 4.4 GHz (a 2.2 GHz clock) the static cell
*   never raised its flag (see the failure note on the static second cell).
*   Clock polarity: cell 0's fout is the inverse of its state (cell 1 counts
*   its falling edges: cell 1's modout then has two fin periods to reach cell
*   0), cells 1 and 2 give their state true (cell 1 through one more
*   inverter, as the static cell did). Counting fin edges from E0, the fin
*   edge at which cell 0's flag rises, the cells read their p (the swallow
*   decision) at: cells 1 and 2 at E0 (on their own clock edges, the ripple
*   through the chain after E0: 0.1-0.3 ns), cell 0 at E0 + 1 and cell 3 at
*   E0 + 4, 5, 6 fin periods for 28, 29, 30. The period from one E0 to the
*   next is the ratio that those reads give.
*
* Output stage: out = NOT z. z is pulled low by an NMOS on m0, cell 0's
* modout, which comes from cell 0's own flop R clocked by fin (set: out
* rises flop R, its inverter, z and the output inverter after the fin edge
* E0: 150 ps at tt, 212 ps at ss from fin's rising edge), and
* pulled high by two series PMOS on f2 (cell 2's state) and m3 (cell 3's
* flag), both low only after cell 3's read: reset, out falls, when f2 falls
* with m3 low, 8, 9 or 10 fin periods after E0 (for 28, 29, 30) plus the
* ripple through cells 0-2. Between set and reset z holds on its own
* capacitance. The reset is never on while m0 is high (m3 is high from 7 fin
* periods before E0 until cell 3's read), so the two never fight.
*   Retiming: no node on the path from fin to out carries a load that
*   depends on p. Flop R's output drives only the set NMOS (cell 0's M flop,
*   which drives the swallow gate whose pull-down conducts only when p0 = 1,
*   is no longer the timed signal), and the p reload's gates are driven from
*   z through two inverters of their own (tp, tn), not from z and out (the
*   gate charge of a TG changes with the bit it holds). The former cell
*   timed out from its M flop: the edge moved by 12.3 ps with the ratio at
*   ss (see the failure note on the divider's edge at ss).
*   High time at 28: 2.75 ns at tt, 2.97 ns at ss (3.5875 GHz); it must
*   outlast the DTC's longest delay (0.8-1.2 ns at code 255 over the
*   corners) before the logic, acting on the falling edge, changes the DTC
*   code and p, and it must end after the last read of p (cell 3's, 4-6 fin
*   periods after E0): it ends 4 fin periods after that read.
*
* p reload. Each p_i reaches its cell through a transmission gate (TG)
* driven by tn (NMOS) and tp (PMOS), two inverters after z: open while out is
* low, closed from shortly after out's rising edge until shortly after out
* falls. The cell's p input holds the bit on its gate capacitance while the
* TG is closed. The timing contract with the logic: the logic writes p at
* tick k, 50-100 ps after the falling edge that follows rising edge k; the
* TG passes it (it opens two inverter delays after out falls), the chain's
* reads for the interval from rising edge k+1 to k+2 come at E0 of edge k+1
* (the TG still open, p settled some 5 ns before) and up to 6 fin periods
* after it (the TG closed, p held), and the next write comes only after out
* falls again. So a p written at tick k sets the interval from rising edge
* k+1 to rising edge k+2, whatever the ratio before it (mmd_ratio bench: no
* wrong interval and no runt at any corner).
*
* Figures (schematic; buffer + divider from a 0.3 V tank signal; mmd bench
* and mmd_ratio bench, signoff sim, 2026-12-20 17:59-18:38 UTC):
*   highest frequency with 28, 29 and 30 right (the bench's grid):
*     tt 5.5 GHz (6.0 wrong: 30 came out 32), ss 4.0 GHz and ss cold 4.0 GHz
*     (4.4 wrong: 29 came out 31), ff and ff hot 6.0 GHz or more (the grid's
*     top)
*   NOT MET at ss and ss cold: 15 % above band 15's top is 4.39-4.40 GHz
*   there (see the failure note on the divider's speed at ss).
*   out's rising edge over every ratio history of the mmd_ratio bench at
*   3.5875 GHz, spread against the tank's phase:
*     0.030 ps at tt, 0.072 ps at ss, 0.060 ps at ss cold, 0.020 ps at ff,
*     0.027 ps at ff hot (the former divider: 12.3 ps at ss), no wrong
*     interval and no runt
*   buffer + divider power at 3.5875 GHz, ratio 28:
*     2.71 mW at tt, 2.16 at ss, 2.12 at ss cold, 3.35 at ff, 3.48 at ff hot
*     (the former 0.73 mW at tt, 0.56 at ss)
*
* Devices: 17 MOS here (set 1, reset 2, output inverter 2, TG drivers 4,
* four TGs 8) and 30 in rafin_div23_tspc1, with cell 0's 36 and cells 2 and
* 3's 2 x 26: 135 MOS in all, and the buffer's 10 MOS and 4 rppd (the former
* divider 119 MOS, its buffer 10 MOS, 2 rppd and 2 MIM capacitors).
* Junction rule for every MOS (the kit's finger geometry, outer diffusion
* strips 0.34 um long): one finger, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um).
.subckt rafin_mmd fin p0 p1 p2 p3 out vdd vss

* ---- the chain -----------------------------------------------------------
X0 fin q0 m1 f0 m0 vdd vss rafin_div23_tspc
X1 f0 q1 m2 f1 m1 vdd vss rafin_div23_tspc1
X2 f1 q2 m3 f2 m2 vdd vss rafin_div23
X3 f2 q3 vdd f3 m3 vdd vss rafin_div23

* ---- output stage ---------------------------------------------------------
* set: 1.0 um NMOS on m0 (flop R's output, driving nothing else) pulls z
* (the output inverter's 3.6 um, the TG driver's 0.9 um and wire, ~6 fF)
* low
XMs z m0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset: two 0.6 um PMOS in series (f2 low and m3 low); z has a window of 4
* fin periods (1.1 ns) to rise, speed is not needed
XMr1 zr f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr2 z m3 zr vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* output inverter: the DTC's input and wire (about 10 fF) and its own
* drains: 2.4 / 1.2 um
XMo1 out z vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMo2 out z vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* ---- p reload: TGs open while out is low (NMOS gate tn, PMOS gate tp) -----
* tp = NOT z, tn = NOT tp: 0.3 / 0.6 um inverters, each into four 0.3 um TG
* gates and its wire (~2 fF); they keep the TGs' p-dependent gate charge off
* z and out
XMd1n tp z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1p tp z vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd2n tn tp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2p tn tp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.3 um each: the smallest that passes p to the cells' p gates (2-3 fF)
* within a few hundred ps of a 5 ns window, with the least kick on the held
* bit when they close
XMt0n p0 tn q0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt0p p0 tp q0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1n p1 tn q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1p p1 tp q1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt2n p2 tn q2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt2p p2 tp q2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt3n p3 tn q3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt3p p3 tp q3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- estimated wire loads ---------------------------------------------
* z and out's local run to the inverter: 1 fF and 2 fF (the run to the DTC
* and the logic is the bench's and the top level's load); tp and tn run to
* the four TGs: 1 fF each; the held p nodes run to their cells: 1 fF each;
* f3 (the last cell's fout) drives nothing but its wire: 1 fF
Cw_z z vss 1f
Cw_out out vss 2f
Cw_tp tp vss 1f
Cw_tn tn vss 1f
Cw_q0 q0 vss 1f
Cw_q1 q1 vss 1f
Cw_q2 q2 vss 1f
Cw_q3 q3 vss 1f
Cw_f3 f3 vss 1f
.ends rafin_mmd
