* rafin_div23_tspc: first 2/3 cell of the multi-modulus divider (rafin_mmd),
* true-single-phase-clock (TSPC) flip-flops clocked by the divider buffer's
* rail-to-rail output (rafin_divbuf out).
*
* Ports: fin p modin fout modout vdd vss (the block table's)
*   fin     clock, the buffered VCO signal, 3.55-3.70 GHz in use (band 15's
*           top 3.82-4.00 GHz over the corners)
*   p       1: divide by 3 once per division period (swallow one fin cycle)
*   modin   the next cell's modout (active high)
*   fout    the next cell's clock: the INVERSE of the prescaler state A, so
*           the next cell counts A's falling edges (see Timing)
*   modout  the end-of-cycle flag M (active high), one fin period wide once
*           per division period, from a flop of its own (flop R, below):
*           rafin_mmd sets its output from it
*
* Function (the Vaucher 2/3 cell with modulus control of "Digital
* Enhancement Techniques for Fractional-N Frequency Synthesizers",
* section 3.4, written with edge-triggered flops). On each rising edge of fin
*     A+ = NOT(A OR (M AND p))        M+ = A AND modin.
* With modin low M stays 0 and A toggles: fin / 2. Once per division period
* modin is high while A = 1; M then rises for one fin period, and with p = 1
* A is held low for one more fin period (A = 1, 0, 0): fin / 3.
*
* Circuit. Each flop is the TSPC flop of three stages:
*   stage 1, a p-type clocked gate: its node follows the gate while fin is
*            low (the clock PMOS isolates it while fin is high; the pull-down
*            is not clocked, so it can only fall while fin is high);
*   stage 2, precharged: high while fin is low, pulled low when fin rises if
*            its stage-1 node is high;
*   stage 3: the output = NOT stage 2 while fin is high, held while fin is low.
*   flop A: stage 1 = AOI21(A; M, p)  -> a (the state A)
*   flop M: stage 1 = NAND2(A, modin) -> mb (NOT M); an inverter gives M
*           (node m) to flop A's stage 1 only;
*   flop R: flop M's stage 1 node x2 into a stage 2 and 3 of its own -> rb,
*           an inverter gives modout. Flop R samples the same A AND modin at
*           the same fin edge as flop M, so modout is M; its output drives
*           only rafin_mmd's set NMOS, a load that does not depend on p.
*           Flop M's output m drives flop A's AOI21, whose pull-down conducts
*           with M only when p = 1: with m as the timed signal (the former
*           cell), out's edge moved with the ratio by 12.3 ps at ss (see the
*           failure note on the divider's edge at ss). x2, the shared node,
*           is the data: it settles about a fin period before the edge and
*           is held by its NMOS at the launching edge (A = modin = 1).
*   A fourth inverter gives fout = NOT a to the next cell's clock, so that
*   the dynamic node a carries only this cell's own gates.
* Stage 3 has its clock NMOS next to the output (a - fin - y - vss): with the
* y NMOS there instead, y (precharged high while fin is low) connected a to
* the discharged middle node every half period and a held high sagged to
* 0.55 V at the slow corner (failure note "mmd: TSPC stage 3 shares
* charge"); flops M and R are ordered the same way.
*
* Timing. modin has two fin periods: the next cell's clock is fout = NOT A,
* its M flop rises on A's falling edge, and this cell samples it two fin
* rising edges later. The critical paths at the slow corners: M must be up
* before the edge after its own (it holds x1 low there: the swallow), and
* after it falls (mb rising on that edge) x1 must charge through three
* PMOS in the following low half period (the release).
*
* Sizes (L = 0.13 um everywhere, minimum: speed): the paths above, at ss
* and 4.0-4.4 GHz (sandbox runs of this cell and the next one, schematic,
* 2026-12-20 17:20-17:45 UTC; the failure note on the divider's speed at
* ss): flop A's stage-1 PMOS 2.4 um (the former 1.6 um left x1 at 0.83 V
* at the release edge at 4.0 GHz: the swallow lasted two fin periods), its
* stage 3 3.0 / 2.4 um; flop M's stage 2 2.0 um, stage 3 2.4 / 1.5 um (the
* former 0.5 um NMOS stack brought M up about 0.65 fin periods after its
* edge at ss, 4.0 GHz), its
* stage 1 1.8 um (x2 must rise within a low half period after a falls; at
* 1.2 um it came late once flop R's stage 2 shared x2, and the swallow
* lasted two fin periods at 4.0 GHz); flop R small (its output times out's
* edge, no loop).
* fin sees 15.9 um of clocked gates (flop A 2.4 + 1.0 + 1.4 + 2.4, flop M
* 1.8 + 1.0 + 2.0 + 1.5, flop R 0.8 + 1.0 + 0.6 um), about 30 fF with wire.
*
* Figures (highest frequency, the edge's spread over ratio histories,
* power): see rafin_mmd.
*
* Junction rule for every MOS (the kit's finger geometry, outer diffusion
* strips 0.34 um long): one finger, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um); a node between two series devices is counted
* as a full strip on each side (an overestimate of a shared diffusion).
* Device count: 36 MOS.

.subckt rafin_div23_tspc fin p modin fout modout vdd vss

* ---- flop A: A+ = NOT(A OR M.p) ---------------------------------------
* stage 1 pull-up: a, then (M || p), then the clock PMOS at x1; 2.4 um each
XMa1 xa1 a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMa2 xa2 m xa1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMa3 xa2 p xa1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMa4 x1 fin xa2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* stage 1 pull-down, not clocked: a alone or M and p in series, 0.6 um
XMa5 x1 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa6 x1 m xa3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa7 xa3 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stage 2: precharge 1.0 um, evaluate 1.4 um stack
XMa8 y1 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa9 y1 x1 xa4 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMa10 xa4 fin vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* stage 3: a drives its own stage 1 (3.0 um), flop M's stage 1 (2.8 um) and
* the fout inverter (4.5 um): PMOS 3.0 um, NMOS stack 2.4 um
XMa11 a y1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMa12 a fin xa5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMa13 xa5 y1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* fout = NOT a: the next cell's clock (rafin_mmd's cell 1, 11.0 um of
* clocked gates, and wire): 3.0 / 1.5 um, sized for 7.2 um of them
XMa14 fout a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMa15 fout a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- flop M: mb = NOT(A AND modin) sampled; M = NOT mb (node m) ---------
* stage 1: NAND2, parallel PMOS and the clock PMOS 1.8 um, series NMOS 1.0 um
* (x2 may fall at any time: modin arrives two periods early)
XMm1 xm1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMm2 xm1 modin vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMm3 x2 fin xm1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMm4 x2 a xm2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm5 xm2 modin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stage 2: precharge 1.0 um, evaluate 2.0 um stack
XMm6 y2 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm7 y2 x2 xm3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm8 xm3 fin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 3: PMOS 2.4 um (mb rises: M falls, the release), NMOS stack 1.5 um
* (mb falls at the flag edge: M rises)
XMm9 mb y2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMm10 mb fin xm4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMm11 xm4 y2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* inverter mb -> M (node m): m drives flop A's stage 1 (3.0 um) and wire
XMm12 m mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm13 m mb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* ---- flop R: modout = M from a flop of its own (the launch of out) -----
* stage 2 from flop M's x2: precharge 0.8 um, stack 1.0 um; stage 3 PMOS
* 1.2 um, NMOS stack 0.6 um (a held-high rb dips little at the other
* edges); an inverter 1.2 / 0.6 um drives modout (rafin_mmd's 1 um set NMOS
* and wire)
XMr6 yr fin vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMr7 yr x2 xr3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr8 xr3 fin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr9 rb yr vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMr10 rb fin xr4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr11 xr4 yr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr12 modout rb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMr13 modout rb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- estimated wire loads ---------------------------------------------
* inside the cell, short runs: 0.5 fF on each dynamic and internal node
* (the stack nodes are shared diffusions without wire)
Cw_x1 x1 vss 0.5f
Cw_y1 y1 vss 0.5f
Cw_a a vss 0.5f
Cw_x2 x2 vss 0.5f
Cw_y2 y2 vss 0.5f
Cw_mb mb vss 0.5f
Cw_m m vss 0.5f
Cw_yr yr vss 0.5f
Cw_rb rb vss 0.5f
* fin runs over the three flops (11 clocked gates): 2 fF
Cw_fin fin vss 2f
* the outputs leave toward the next cell and rafin_mmd's output stage: 2 fF
Cw_fout fout vss 2f
Cw_modout modout vss 2f
.ends rafin_div23_tspc
