* rafin_div23_tspc: first 2/3 cell of the multi-modulus divider (rafin_mmd),
* true-single-phase-clock (TSPC) flip-flops clocked by the divider buffer's
* rail-to-rail output (rafin_divbuf out).
*
* Ports: fin p modin fout modout vdd vss (the block table's)
*   fin     clock, the buffered VCO signal, 3.55-3.70 GHz in use (band 15's
*           top 3.82-4.03 GHz over the corners)
*   p       1: divide by 3 once per division period (swallow one fin cycle)
*   modin   the next cell's modout (active high)
*   fout    the next cell's clock: the INVERSE of the prescaler state A, so
*           the next cell counts A's falling edges (see Timing)
*   modout  the end-of-cycle flag M (active high), one fin period wide once
*           per division period, from its own flop (flop R, below): rafin_mmd
*           sets its output from it
*
* Function (the Vaucher 2/3 cell with modulus control of "Digital
* Enhancement Techniques for Fractional-N Frequency Synthesizers",
* section 3.4, written with edge-triggered flops). On each rising edge of fin
*     A+ = NOT(A OR (M AND p))        M+ = A AND modin.
* With modin low M stays 0 and A toggles: fin / 2. Once per division period
* modin is high while A = 1; M then rises for one fin period, and with p = 1
* A is held low for one more fin period (A = 1, 0, 0): fin / 3.
*
* Circuit. Each flop is a TSPC flop of three stages:
*   stage 1, a p-type clocked gate: its node follows the gate while fin is
*            low (the clock PMOS isolates it while fin is high; the
*            pull-down is not clocked, so it can only fall while fin is high);
*   stage 2, precharged: high while fin is low, pulled low when fin rises if
*            its inputs conduct;
*   stage 3: the output = NOT stage 2 while fin is high, held while fin is low.
*   flop A: stage 1 = a clocked inverter of a (x1 = NOT A); stage 2's stack
*           is x1, fin and g in series, g = NOT(M AND p) from a p-type clocked
*           NAND2 of its own; so A+ = NOT A AND NOT(M p). g falls (unclocked
*           pull-down) as soon as M rises with p = 1 and can rise again only
*           while fin is low, so at the edge after M rises g blocks the
*           evaluation (the swallow) and it is back high for the edge after
*           that. The former stage 1 was AOI21(A; M, p) with three PMOS in
*           series charging x1 while fin was low after M fell; at ss that
*           release missed the edge above 3.6 GHz (29 came out 30); g's
*           two-PMOS pull-up (M, clock) and the clocked inverter on a are the
*           shorter paths (see the failure note "mmd: the first cell's
*           release after a swallow at ss").
*   flop M: stage 1 = NAND2(A, modin) -> mb (NOT M), an inverter gives M (m)
*           to g only.
*   flop R: a second flop with flop M's function (NAND2(A, modin), mb copy,
*           inverter) whose output is modout: rafin_mmd's output edge is
*           launched by the fin edge at which it rises. Its loads (rafin_mmd's
*           set NMOS and wire) do not depend on p; flop M's own output m
*           drives g, whose pull-down fires with M only when p = 1, and with
*           m as the timed signal the output edge moved by 1.3 ps between
*           ratio 29 (p0 = 1) and 28, 30 (schematic, tt). A flop in rafin_mmd
*           fed from fout needed two more inverter delays of set-up and its
*           output edge moved by 5 ps with the ratio at ss, 3.8 GHz.
*   A fourth inverter gives fout = NOT a to the next cell's clock, so that the
*   dynamic node a carries only this cell's own gates.
* Stage 3 has its clock NMOS next to the output (a - fin - y - vss): with the
* y NMOS there instead, y (precharged high while fin is low) connected a to
* the discharged middle node every half period and a held high sagged to
* 0.55 V at the slow corner (failure note "mmd: TSPC stage 3 shares
* charge"); flops M and R are ordered the same way. In flop A's stage 2, g's
* NMOS sits at the bottom (source at vss): in the middle of the stack its
* source fell with each evaluation and pulled the held g down by its gate
* capacitance, to 0.7 V at ss, and the evaluation after the swallow came too
* late.
*
* Timing (mmd bench, schematic). modin has two fin periods: the next cell's
* clock is fout = NOT A, its M flop rises on A's falling edge, and this cell
* samples it two fin rising edges later. Flops M and R sample A AND modin:
* A rises one fin period before the sampling edge. Figures: see rafin_mmd.
*
* Sizes: all L = 0.13 um (minimum: speed). Flop A carries the fin-rate
* toggle and is sized up against its loads; flops M and R change once a
* division period. fin sees 12.7 um of clocked gates (flop A 1.6 + 1.2 +
* 1.0 + 1.4 + 1.6, flop M 0.8 + 0.8 + 1.2 + 0.5, flop R 0.6 + 0.6 + 0.8 +
* 0.6 um).
*
* Junction rule for every MOS (the kit's finger geometry, outer diffusion
* strips 0.34 um long): one finger, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um); a node between two series devices is counted
* as a full strip on each side (an overestimate of a shared diffusion).
* Device count: 43 MOS.
.subckt rafin_div23_tspc fin p modin fout modout vdd vss

* ---- flop A: A+ = NOT(A OR M.p) ---------------------------------------
* stage 1: clocked inverter x1 = NOT a; pull-up a, then the clock PMOS,
* 1.6 um each (x1 drives the 1.8 um stage-2 NMOS, ~3 fF, within a low half
* period); pull-down 0.6 um, not clocked
XMa1 xa1 a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa4 x1 fin xa1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa5 x1 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* g = NOT(M AND p), p-type clocked NAND2: pull-up (M || p) then the clock
* PMOS, 1.2 um each (g back high within the low half period after M falls);
* pull-down M and p in series, 0.6 um each, not clocked (g falls within the
* fin period after M rises)
XMg1 xg1 m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMg2 xg1 p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMg3 g fin xg1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMg4 g m xg2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg5 xg2 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stage 2: precharge 1.0 um; evaluate x1 (1.8 um), fin (1.4 um), g (1.8 um,
* at the bottom: see the header)
XMa8 y1 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa9 y1 x1 xa4 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMa9g xa6 g vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMa10 xa4 fin xa6 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMa11 a y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa12 a fin xa5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa13 xa5 y1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* fout = NOT a: the next cell's clock, 4 clocked gates and its clock
* inverter (5.2 um) plus wire, ~10 fF: 2.0 / 1.0 um give edges a C2MOS
* master of the next cell can use in a half period of 255 ps
XMa14 fout a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa15 fout a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- flop M: mb = NOT(A AND modin) sampled -----------------------------
* stage 1: NAND2, parallel PMOS 0.6 um and the clock PMOS 0.8 um; series
* NMOS 0.6 um (x2 may fall at any time: modin arrives two periods early)
XMm1 xm1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm2 xm1 modin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm3 x2 fin xm1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMm4 x2 a xm2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm5 xm2 modin vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stage 2: precharge 0.8 um, evaluate 1.2 um stack (the release path)
XMm6 y2 fin vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMm7 y2 x2 xm3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm8 xm3 fin vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* stage 3: mb is held high for most edges; its NMOS stack is 0.5 um so that
* the dip of a held-high mb while y2 is still falling stays small; PMOS
* 1.4 um for a fast rise of mb (M falling ends the swallow)
XMm9 mb y2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMm10 mb fin xm4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm11 xm4 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter mb -> M (node m): m drives g's NAND2 (1.8 um) and wire, ~3 fF;
* the 1.0 um NMOS makes M fall fast (the swallow's release)
XMm12 m mb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm13 m mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- flop R: modout = M from a flop of its own (the launch of out) -----
* the same function as flop M: stage 1 NAND2(A, modin), PMOS 0.6 um, series
* NMOS 0.8 um (x_r falls within the fin period after A rises, with set-up to
* spare); stage 2 precharge 0.6 um, stack 0.8 um; stage 3 PMOS 1.0 um, NMOS
* stack 0.6 um (rb falls at the launching edge, and a held-high rb dips
* little while yr falls on the other edges); an inverter 1.2 / 0.6 um drives
* modout (rafin_mmd's 1 um set NMOS and 2 fF of wire)
XMr1 xr1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr2 xr1 modin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr3 xr fin xr1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr4 xr a xr2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMr5 xr2 modin vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMr6 yr fin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr7 yr xr xr3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMr8 xr3 fin vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMr9 rb yr vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMr10 rb fin xr4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr11 xr4 yr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr12 modout rb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMr13 modout rb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ---- estimated wire loads ---------------------------------------------
* inside the cell, short runs: 0.5 fF on each dynamic and internal node
* (the stack nodes are shared diffusions without wire)
Cw_xr xr vss 0.5f
Cw_yr yr vss 0.5f
Cw_rb rb vss 0.5f
Cw_m m vss 0.5f
Cw_x1 x1 vss 0.5f
Cw_g g vss 0.5f
Cw_y1 y1 vss 0.5f
Cw_a a vss 0.5f
Cw_x2 x2 vss 0.5f
Cw_y2 y2 vss 0.5f
Cw_mb mb vss 0.5f
* fin runs over the three flops (14 clocked gates): 2 fF
Cw_fin fin vss 2f
* the outputs leave toward the next cell and rafin_mmd's output stage: 2 fF
Cw_fout fout vss 2f
Cw_modout modout vss 2f
.ends rafin_div23_tspc
