* rafin_div23: later 2/3 cells of the multi-modulus divider (cells 2 and 3
* of rafin_mmd; cell 2's clock, a quarter of the divider's input, at most
* 1.0 GHz in the band and 1.4 GHz at the mmd bench's highest correct input,
* 5.5 GHz at tt), static CMOS gates with clocked outputs.
*
* Ports: fin p modin fout modout vdd vss (the block table's)
*   fin     clock (the previous cell's fout)
*   p       1: divide by 3 once per division period
*   modin   the next cell's modout (tied high in the last cell)
*   fout    the state A (true), the next cell's clock
*   modout  the end-of-cycle flag M, one fin period wide once a period
*
* Function: the same 2/3 cell as rafin_div23_tspc (the Vaucher cell of
* "Digital Enhancement Techniques for Fractional-N Frequency Synthesizers",
* section 3.4), with positive-edge flops: on each rising edge of fin
*     A+ = NOT(A OR (M AND p))        M+ = A AND modin.
* fout = A: the next cell counts A's rising edges (cell 0 instead gives the
* inverse; rafin_mmd's header gives the timing this makes).
*
* Circuit. Each flop is a master-slave pair of clocked CMOS (C2MOS) stages,
* with a local clock inverter (finb):
*   master, transparent while fin is low: a clocked AOI21(A; M, p) -> xa,
*           a clocked NAND2(A, modin) -> xm; the clock PMOS (fin) sits next
*           to the output, the clock NMOS (finb) too;
*   slave, transparent while fin is high: clocked inverters xa -> sa (= NOT A)
*           and xm -> modout (= M);
*   a static inverter sa -> fout (A) drives the next cell's clock.
* Storage is dynamic: there is no keeper, so each latch node holds on its
* gate capacitance while its stage is off, at most one low or high phase of
* the slowest clock (cell 3's, up to 7 fin periods, 2 ns). The cells need fin
* running, as a divider in a running loop has it; keepers (two MOS a latch,
* 24 in the three cells) were left out for the loop's simulation time. The
* leakage of these nodes was not characterized.
* C2MOS and a local inverter leave one race: at fin's rising edge the master's
* clock NMOS turns off one inverter delay late, while the slave's clock NMOS
* turns on at once; fout (A) must not rise before the master is off. fout
* rises two stages after fin (slave NMOS stack, then the inverter), finb
* falls one stage after it: the finb inverter is kept fast (0.6 / 1.2 um into
* about 3.4 um of clock gates).
*
* Sizes: all L = 0.13 um (minimum: speed, and these are logic gates). The
* critical paths, sized when this cell was cell 1 too, at 3.92 GHz (fin
* period of cell 1 510 ps; see the failure note on the static second cell
* for why cell 1 is now rafin_div23_tspc1): the master of
* cell 1 charges through three PMOS in series within its low half period of
* 255 ps (1.4 um each, 1.0-1.2 um in the NAND), and cell 2's modout must
* reach cell 1's master within one period of cell 1's clock after cell 1's
* fout rises. fin sees 5.6 um of gates (the clock inverter 1.8 um, clocked
* PMOS 1.4 + 1.2 um, clocked NMOS 0.6 + 0.6 um).
*
* Junction rule for every MOS (the kit's finger geometry, outer diffusion
* strips 0.34 um long): one finger, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um); a node between two series devices is counted
* as a full strip on each side (an overestimate of a shared diffusion).
* Device count: 26 MOS.
.subckt rafin_div23 fin p modin fout modout vdd vss

* ---- clock: finb = NOT fin --------------------------------------------
* 0.6 / 1.2 um into 3.4 um of clocked gates: finb falls within one stage of
* fin (the race in the header)
XMc1 finb fin vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc2 finb fin vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- flop A, master: xa = NOT(A OR M.p) while fin is low ----------------
* pull-up: A, then (M || p), then the clock PMOS at xa; 1.4 um each (three in
* series charge xa, the slave's 1.6 um of gates, in a low half period)
XM1 ua fout vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM2 ub modout ua vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM3 ub p ua vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM4 xa fin ub vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* pull-down: the clock NMOS (finb) at xa, then A alone or M and p in series;
* 0.6 um each
XM5 xa finb da vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6 da fout vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM7 da modout db vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM8 db p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ---- flop A, slave: sa = NOT xa while fin is high ----------------------
* 1.0 um PMOS and 0.6 um NMOS stacks into the fout inverter (2.4 um)
XM9 uc xa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 sa finb uc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 sa fin dc vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM12 dc xa vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ---- fout = A ----------------------------------------------------------
* drives the next cell's clock (cell 2's fout: cell 3's 5.6 um, and
* rafin_mmd's 0.6 um reset PMOS on f2; cell 3's fout only its wire)
* and this cell's masters (3.8 um of A gates: 1.4 + 0.6 + 1.0 + 0.8 um)
* with wire, ~12 fF: 1.6 / 0.8 um
XM13 fout sa vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM14 fout sa vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ---- flop M, master: xm = NOT(A AND modin) while fin is low -------------
* parallel PMOS 1.0 um with the clock PMOS 1.2 um; series NMOS 0.8 um (three
* in series with the clock NMOS)
XM15 ud fout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 ud modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM17 xm fin ud vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM18 xm finb dd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM19 dd fout de vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM20 de modin vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* ---- flop M, slave: modout = NOT xm while fin is high --------------------
* modout drives the previous cell's NAND (cell 2's modout cell 1's, the
* modin gates of rafin_div23_tspc1's flop M, 1.2 + 1.0 = 2.2 um; cell 3's
* cell 2's, 1.0 + 0.8 = 1.8 um), this cell's AOI21 (2.0 um) and wire,
* ~5 fF (in cell 3 also rafin_mmd's reset PMOS):
* 1.0 um PMOS and 0.6 um NMOS stacks
XM21 ue xm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM22 modout finb ue vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23 modout fin df vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM24 df xm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- estimated wire loads ---------------------------------------------
* nets inside the cell, short runs: 0.5 fF; finb spans both flops: 1 fF;
* the stack nodes are shared diffusions without wire
Cw_finb finb vss 1f
Cw_xa xa vss 0.5f
Cw_sa sa vss 0.5f
Cw_xm xm vss 0.5f
* the outputs that leave toward the neighbour cells: 2 fF each
Cw_fout fout vss 2f
Cw_modout modout vss 2f
.ends rafin_div23
