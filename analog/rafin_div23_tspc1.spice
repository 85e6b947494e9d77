* rafin_div23_tspc1: the divider's second 2/3 cell (cell 1 of rafin_mmd),
* clocked by cell 0's fout (up to 2.2 GHz at 4.4 GHz in), two TSPC flops as
* in rafin_div23_tspc (see its header for the stages and their order) and no
* retiming flop.
*
* Ports: fin p modin fout modout vdd vss (the block table's)
*   fout    the state A, TRUE (fb = NOT a, then fout = NOT fb): cell 2
*           counts its rising edges, as with the static cell before
*   modout  the flag M, to cell 0's modin
* Function: on each rising edge of fin  A+ = NOT(A OR (M AND p)),
* M+ = A AND modin.
* Sizes (L = 0.13 um): flop A as rafin_div23_tspc's former flop A (1.6 um
* stage 1, 1.4 um stage 2, 2.0 / 1.6 um stage 3); flop M's release path
* larger than the former first cell's (stage 2 2.0 um, stage 3 2.4 / 1.2 um,
* its inverter 2.0 / 1.6 um; with the former 1.2 / 0.5 um, ratio 30 came out
* 32 at ss, 4.4 GHz: two swallows of cell 1; sandbox runs, schematic,
* 2026-12-20 17:41-17:42 UTC). The fout inverters 2.0 / 1.0 um drive cell 2's
* 5.6 um of clock gates. fin sees 11.0 um of clocked gates (flop A
* 1.6 + 1.0 + 1.4 + 1.6, flop M 1.2 + 1.0 + 2.0 + 1.2 um), about 21 fF with
* its wire at cell 0's estimate (15.9 um, about 30 fF); cell 0's fout
* inverter is sized for 7.2 um.
* Junctions: the rule above. Device count: 30 MOS.
.subckt rafin_div23_tspc1 fin p modin fout modout vdd vss

* ---- flop A -------------------------------------------------------------
XMa1 xa1 a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa2 xa2 modout xa1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa3 xa2 p xa1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa4 x1 fin xa2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa5 x1 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa6 x1 modout xa3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa7 xa3 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa8 y1 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa9 y1 x1 xa4 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMa10 xa4 fin vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMa11 a y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa12 a fin xa5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa13 xa5 y1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* fb = NOT a, fout = NOT fb = A
XMa14 fb a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa15 fb a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa16 fout fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa17 fout fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- flop M: modout = A AND modin sampled (mb, then an inverter) ---------
XMm1 xm1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm2 xm1 modin vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm3 x2 fin xm1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm4 x2 a xm2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm5 xm2 modin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm6 y2 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm7 y2 x2 xm3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm8 xm3 fin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm9 mb y2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMm10 mb fin xm4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm11 xm4 y2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm12 modout mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm13 modout mb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* ---- estimated wire loads: 0.5 fF on each internal node, 2 fF on fin and
* ---- on the outputs
Cw_fb fb vss 0.5f
Cw_x1 x1 vss 0.5f
Cw_y1 y1 vss 0.5f
Cw_a a vss 0.5f
Cw_x2 x2 vss 0.5f
Cw_y2 y2 vss 0.5f
Cw_mb mb vss 0.5f
Cw_fin fin vss 2f
Cw_fout fout vss 2f
Cw_modout modout vss 2f
.ends rafin_div23_tspc1
