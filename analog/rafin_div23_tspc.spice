* rafin_div23_tspc: first 2/3 cell of the multi-modulus divider (rafin_mmd),
* two true-single-phase-clock (TSPC) flip-flops clocked by the divider
* buffer's rail-to-rail output (rafin_divbuf out, 3 / 6 um output inverter).
*
* Ports: fin p modin fout modout vdd vss (the block table's)
*   fin     clock, the buffered VCO signal, 3.55-3.92 GHz
*   p       1: divide by 3 once per division period (swallow one fin cycle)
*   modin   the next cell's modout (active high)
*   fout    the next cell's clock: the INVERSE of the prescaler state A, so
*           the next cell counts A's falling edges (see Timing)
*   modout  the end-of-cycle flag M (active high), one fin period wide once
*           per division period; rafin_mmd sets its output `out` from it
*
* Function (the Vaucher 2/3 cell with modulus control of "Digital
* Enhancement Techniques for Fractional-N Frequency Synthesizers",
* section 3.4, written with edge-triggered flops). On each rising edge of fin
*     A+ = NOT(A OR (M AND p))        M+ = A AND modin.
* With modin low M stays 0 and A toggles: fin / 2. Once per division period
* modin is high while A = 1; M then rises for one fin period, and with p = 1
* A is held low for one more fin period (A = 1, 0, 0): fin / 3.
*
* Circuit. Each flop is the nine-transistor TSPC flop of three stages:
*   stage 1, a p-type clocked gate: x = gate(inputs) while fin is low (the
*            clock PMOS next to x isolates x while fin is high; the pull-down
*            is not clocked, so x can only fall while fin is high);
*   stage 2, precharged: y high while fin is low, y = NOT x when fin rises;
*   stage 3: q = NOT y while fin is high, held on its node while fin is low.
* So q takes stage 1's value at the rising edge, and the logic sits in
* stage 1 as one inverting gate:
*   flop A: stage 1 = AOI21(A; M, p)  -> q = a (the state A)
*   flop M: stage 1 = NAND2(A, modin) -> q = mb (NOT M), then an inverter
*           gives M (modout) to flop A's stage 1 and to rafin_mmd.
* A fourth inverter gives fout = NOT a to the next cell's clock, so that the
* dynamic node a carries only this cell's own gates.
* Stage 3 has its clock NMOS next to the output (a - fin - y - vss): with the
* y NMOS there instead, y (precharged high while fin is low) connected a to
* the discharged middle node every half period and a held high sagged to
* 0.55 V at the slow corner (doc: failure note "mmd: TSPC stage 3 shares
* charge"); flop M's stage 3 is ordered the same way.
*
* Timing (the figures of the mmd bench, schematic). The loops within one fin
* period are A -> A (y1, a, then stage 1 of the next half period) and the
* release after a swallow (y2, mb, M falling, then x1 rising while fin is
* low). modin has two fin periods: the next cell's clock is fout = NOT A, its
* M flop rises on A's falling edge, and this cell samples it two fin rising
* edges later (with fout = A it had one period, and missed it at ss). Hold:
* a and M change about two gate delays after the edge, stage 2 evaluates in
* one. Highest correct input frequency, buffer + divider from a 0.3 V tank
* signal: 5.0 GHz at tt (5.5 GHz wrong), 3.5875 GHz at ss (3.8 GHz wrong:
* ratio 29 comes out 30, a second swallow after the first, as the release
* path misses the next edge; at 3.92 GHz the A loop itself fails: the
* buffer's output is a 0.05-1.1 V near-sine there). That is short of the
* band's top at ss (3.82 GHz): see rafin_mmd.
*
* Sizes: all L = 0.13 um (minimum: speed). The A flop carries the fin-rate
* toggle and is sized up against its loads; the M flop changes once a
* division period and only its release path (M falling) is fast. fin sees
* 8.6 um of clocked gates (1.6 + 1.0 + 1.4 + 1.6 + 0.8 + 0.8 + 1.2 + 0.5 um).
*
* Junction rule for every MOS (the kit's finger geometry, outer diffusion
* strips 0.34 um long): one finger, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um); a node between two series devices is counted
* as a full strip on each side (an overestimate of a shared diffusion).
* Device count: 28 MOS.
.subckt rafin_div23_tspc fin p modin fout modout vdd vss

* ---- flop A: A+ = NOT(A OR M.p) ---------------------------------------
* stage 1 pull-up: a, then (M || p), then the clock PMOS at x1; 1.6 um each:
* three PMOS in series charge x1 (the 1.4 um stage-2 gate, ~3 fF) in the
* low half period (128 ps at 3.92 GHz) after the swallow's release
XMa1 xa1 a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa2 xa2 modout xa1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa3 xa2 p xa1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMa4 x1 fin xa2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* stage 1 pull-down, not clocked: a alone (0.6 um) or M and p in series
* (0.6 um each); x1 only drives the stage-2 NMOS
XMa5 x1 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa6 x1 modout xa3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMa7 xa3 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stage 2: precharge 1.0 um (y1 back high within a low half period, it drives
* 3.6 um of stage-3 gates); evaluate 1.4 um stack, y1 down within ~40 ps of
* the edge at ss so that a rises before x1 is pulled low by the new a
XMa8 y1 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa9 y1 x1 xa4 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMa10 xa4 fin vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* stage 3: a drives its own stage 1 (2.2 um), flop M's stage 1 (1.2 um) and
* the fout inverter (3 um), ~7 fF: PMOS 2.0 um, NMOS stack 1.6 um, clock
* NMOS at the output (see the header)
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
* the dip of a held-high mb while y2 is still falling stays small (mb above
* 0.95 V, M below 0.04 V between its pulses at tt and ss, 3.5875 GHz, ratio
* 29); PMOS 1.4 um for a fast rise of mb (M falling ends the swallow)
XMm9 mb y2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMm10 mb fin xm4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm11 xm4 y2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter mb -> M: M drives flop A's stage 1 (2.2 um), rafin_mmd's set NMOS
* (0.5 um) and wire, ~5 fF; the 1.0 um NMOS makes M fall fast
XMm12 modout mb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm13 modout mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- estimated wire loads ---------------------------------------------
* inside the cell, short runs: 0.5 fF on each dynamic and internal node
* (the stack nodes are shared diffusions without wire)
Cw_x1 x1 vss 0.5f
Cw_y1 y1 vss 0.5f
Cw_a a vss 0.5f
Cw_x2 x2 vss 0.5f
Cw_y2 y2 vss 0.5f
Cw_mb mb vss 0.5f
* fin runs over both flops (8 clocked gates): 2 fF
Cw_fin fin vss 2f
* the outputs leave toward the next cell and rafin_mmd's output stage: 2 fF
Cw_fout fout vss 2f
Cw_modout modout vss 2f
.ends rafin_div23_tspc
