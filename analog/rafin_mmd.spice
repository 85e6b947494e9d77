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
* cell (rafin_div23_tspc), cells 1-3 the static ones (rafin_div23). Each cell
* divides by 2, and by 3 once a division period when its p is 1, so the
* period is 16 + p0 + 2 p1 + 4 p2 + 8 p3 fin periods.
*   Clock polarity: cell 0's fout is the inverse of its state (cell 1 counts
*   its falling edges: cell 1's modout then has two fin periods to reach cell
*   0), cells 1 and 2 give their state true. With that, counting fin edges
*   from E0, the fin edge at which cell 0's flag m0 rises, the cells read
*   their p (the swallow decision) at: cells 1 and 2 at E0 (on their own
*   clock edges, the ripple through the chain after E0: 0.1-0.3 ns), cell 0
*   at E0 + 1 and cell 3 at E0 + 4, 5, 6 fin periods for 28, 29, 30
*   (a cycle-level model of the chain; the ratio bench confirms the
*   contract below). The period from one E0 to the next is the ratio that
*   those reads give.
*
* Output stage: out = NOT z. z is pulled low by an NMOS on m0 (set: out rises
* one TSPC flop, an inverter, z and the output inverter after the fin edge
* E0, so its timing is fin's, not a ripple of the chain: 217 ps at tt, 331 ps
* at ss from fin's rising edge) and pulled high by two series PMOS on f2
* (cell 2's state) and m3 (cell 3's flag), both low only after cell 3's read:
* reset, out falls, when f2 falls with m3 low, 8, 9 or 10 fin periods after
* E0 (for 28, 29, 30) plus the ripple through cells 0-2. Between set and reset
* z holds on its own capacitance. The reset is never on while m0 is high (m3
* is high from 7 fin periods before E0 until cell 3's read), so the two never
* fight.
*   High time: 2.64 / 2.91 / 3.19 ns for 28 / 29 / 30 at tt, 2.77 / 3.03 /
*   3.32 ns at ss (3.5875 GHz, mmd bench); low time 5.17 ns (tt), 5.04 ns
*   (ss) at 28. Why this high time: it must outlast the DTC's delay of the
*   rising edge (up to about 450 ps at the code the loop uses; the
*   longest, code 255, is 0.8-1.2 ns over the corners) before the logic, acting on the falling
*   edge, changes the DTC code and p, and it must end after the last read of
*   p (cell 3's, 4-6 fin periods after E0): it ends 4 fin periods after that
*   read, 1.5 ns or more at every ratio up to 3.92 GHz, and leaves a low time
*   of 19-20 fin periods (above 2 ns).
*
* p reload. Each p_i reaches its cell through a transmission gate (TG)
* driven by z and out: open while out is low, closed from out's rising edge
* until out falls. The cell's p input holds the bit on its gate capacitance
* while the TG is closed. The timing contract with the logic: the logic
* writes p at tick k, 50-100 ps after the falling edge that follows rising
* edge k; the TG passes it (out is low), the chain's reads for the interval
* from rising edge k+1 to k+2 come at E0 of edge k+1 (the TG still open, p
* settled some 5 ns before) and up to 6 fin periods after it (the TG closed,
* p held), and the next write comes only after out falls again, after every
* read of that interval. So a p written at tick k sets the interval from
* rising edge k+1 to rising edge k+2, whatever the ratio before it, and p
* never changes while a cell reads it: no glitch (ratio bench: 14 intervals
* through every change between 28, 29 and 30, no wrong interval, no runt, at
* tt).
*   Seen in that bench: the rising edge's delay from fin moves by up to
*   1.9 ps with the ratio history (216-218 ps at tt); the cause was not
*   isolated (a likely one, not checked: the held p bits change what cell 0's
*   m0 and x1 nodes drive while m0 rises).
*
* Figures (mmd bench, buffer + divider from a 0.3 V tank signal, schematic):
* highest correct input frequency 5.0 GHz at tt (5.5 GHz wrong), 3.5875 GHz
* at ss (3.8 GHz wrong: 29 comes out 30). NOT MET at ss: it is shown right
* up to 3.5875 GHz and wrong at 3.8 GHz, so the band's top (3.70 GHz) is not
* shown covered at ss, and a band search that visits the top bands (up to
* 3.82 GHz at ss) would count wrong cycles there. out's 20-80 % edge
* 40 ps (tt) / 57 ps (ss) into 10 fF; buffer + divider power 731 uW (tt),
* 563 uW (ss).
*
* Devices: 13 MOS here (set 1, reset 2, output inverter 2, four TGs 8), with
* the cells' 28 + 3 x 26: 119 MOS in all.
* Junction rule for every MOS (the kit's finger geometry, outer diffusion
* strips 0.34 um long): one finger, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um).
.subckt rafin_mmd fin p0 p1 p2 p3 out vdd vss

* ---- the chain -----------------------------------------------------------
X0 fin q0 m1 f0 m0 vdd vss rafin_div23_tspc
X1 f0 q1 m2 f1 m1 vdd vss rafin_div23
X2 f1 q2 m3 f2 m2 vdd vss rafin_div23
X3 f2 q3 vdd f3 m3 vdd vss rafin_div23

* ---- output stage ---------------------------------------------------------
* set: 0.5 um NMOS on m0 pulls z (the output inverter's 3.6 um, the TGs'
* 1.2 um and wire, ~7 fF) low; kept small, m0 is cell 0's flag and every fF
* on it slows cell 0's release after a swallow
XMs z m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset: two 0.6 um PMOS in series (f2 low and m3 low); z has a window of 4
* fin periods (1.1 ns) to rise, speed is not needed
XMr1 zr f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr2 z m3 zr vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* output inverter: 10 fF (DTC input and wire) plus the TGs' PMOS gates and
* its own drains: 2.4 / 1.2 um give a 20-80 % rising edge of 40 ps at tt and
* 57 ps at ss (below the 60 ps asked)
XMo1 out z vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMo2 out z vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* ---- p reload: TGs open while out is low (NMOS gate z, PMOS gate out) -----
* 0.3 um each: the smallest that passes p to the cells' p gates (2-3 fF)
* within a few hundred ps of a 5 ns window, with the least kick on the held
* bit when they close
XMt0n p0 z q0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt0p p0 out q0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1n p1 z q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1p p1 out q1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt2n p2 z q2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt2p p2 out q2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt3n p3 z q3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt3p p3 out q3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- estimated wire loads ---------------------------------------------
* z and out's local run to the inverter and the TGs: 1 fF and 2 fF (the run
* to the DTC and the logic is the bench's and the top level's load); the held
* p nodes run to their cells: 1 fF each; f3 (the last cell's fout) drives
* nothing but its wire: 1 fF
Cw_z z vss 1f
Cw_out out vss 2f
Cw_q0 q0 vss 1f
Cw_q1 q1 vss 1f
Cw_q2 q2 vss 1f
Cw_q3 q3 vss 1f
Cw_f3 f3 vss 1f
.ends rafin_mmd
