* rafin_cp: current-steering charge pump with a 4-bit current code.
*
* Topology. An NMOS sink (binary-weighted mirror legs of iref) and one
* PMOS source always conduct. Steering pairs send each current either
* into out (up / dn high) or into the dummy node dum (up / dn low), so
* the sources never stop.
* The dummy node is held at out's voltage by a unity-gain amplifier
* whose output stage is the pump's own PMOS source: a rail-to-rail
* transconductor (complementary input pairs, currents summed in
* mirrors, output vbp) drives the gate of MP, and MP drives dum against
* the sink current. In the idle state (up = dn = 0) both currents meet
* in dum, whose only DC path they are, so the loop settles where
* dum = out and there Iup = Idn exactly: the source is trimmed to the
* sink at whatever voltage out has, for any code and corner (no PMOS
* code switches are needed). While both switches conduct (the locked
* state's pulses) dum carries no current and holds, so the trim holds
* too; the net current is what is left of Iup - Idn.
* Compensation: Miller capacitor Cc from vbp to dum, plus Cb on vbp and
* Cd on dum. A one-sided pulse takes one current away from dum, which
* then drifts; only x = Cc/(Cc + Cb + Cgs(MP)) of that drift reaches MP's
* gate, so the source moves little during the pulse.
*
* Equations and numbers.
*   Icp = 25 uA * (1 + code): legs of 5, 5, 10, 20, 40 fingers, each
*   finger 1 um / 2 um carrying 5 uA, as Mref's 2 fingers carry iref
*   = 10 uA; leg 0 always on, legs 1..4 switched by icp0..icp3.
*   Amplifier: two 5 uA tails, 2.5 uA per input device in weak
*   inversion: gm ~ 2.5 uA / (1.3 * 25.9 mV) = 75 uS a pair; the output
*   mirrors copy 1/10, so gm1 = 15 uS with both pairs on (out ~0.45 ..
*   0.65 V) and 7.5 uS near the window's ends.
*   Unity gain gm1/(2 pi Cc) = 2.4 MHz (Cc = 1 pF), 1.2 MHz at the ends.
*   Second pole gm2 Cc/(C1 C2 + Cc (C1 + C2)), C1 = Cb + Cgs(MP) ~ 5 pF,
*   C2 = Cd ~ 3 pF: 4.8 MHz at code 0 (gm2 ~ 0.7 mS), ~17 MHz at code 7,
*   ~28 MHz at code 15; x = 1/6 = 0.167. (Transient recoveries at codes
*   0, 7 and 15, out = 0.3 and 0.9 V, tt, show no ringing.)
*   Headroom: at out = 0.9 V the source keeps ~0.2 V (tt), at out =
*   0.3 V the sink legs keep ~0.25 V; the amplifier trims MP even where
*   MP leaves saturation. The sink's own output conductance sets how
*   Icp itself moves over the window (cp_tb_match prints it).
*   Static current: Icp (25 .. 400 uA) through source and sink, plus
*   ~20 uA in the amplifier and its bias (262 uW at code 7, tt, with
*   the PFD's pulses: pfd_tb_deadzone).
*
* Figures (cp_tb_match, `signoff sim signoff/rafin.toml cp --corner C`,
* 2026-12-20 18:00-18:05 UTC, schematic, iref from rafin_bias's bandgap
* reference; tt / ss / ff; mismatch = net current with both switches on,
* over Icp):
*   Icp, code 7, out 0.6 V      200.6 / 179.5 / 226.6 uA (the reference
*                               goes as 1/R: rppd +10 % at ss, -10 % at
*                               ff; with the earlier beta-multiplier
*                               reference 200.4 / 209.3 / 194.8 uA)
*   Icp at out 0.3 / 0.9 V      189.9 / 202.9 uA (tt): the sink's output
*                               conductance, -5 % / +1 % of mid
*   mismatch, code 7, 0.6 V     0.08 / 0.05 / 0.15 %
*   worst over 0.3 .. 0.9 V     0.30 / 1.04 / 0.35 %
*   within 2 % from             0.15 .. 1.05 V (tt, ff; the sweep's ends),
*                               0.15 .. 0.95 V (ss)
*   code 0: Icp, worst mism.    25.2 uA, 0.68 % (tt); 0.88 / 0.68 % (ss/ff)
*   code 15: Icp, worst mism.   400.8 uA, 0.85 % (tt); 0.29 / 0.25 % (ss/ff)
*
* Junction rule for every MOS (the kit's own finger geometry): with
* wf = w/ng, outer diffusion strips are 0.34 um long and shared inner
* strips 0.38 um; one finger: as = ad = w*0.34u, ps = pd = 2*(w+0.34u);
* several fingers: the drain takes the shared inner strips.
* Capacitors: cap_cmim, 1.5 fF/um^2 at tt (kit: cap_carea); 8 pF in all
* (Cc 1, Cb 4, Cd 3 pF), 5400 um^2.
* Device count: 31 MOS.
.subckt rafin_cp up upb dn dnb out icp0 icp1 icp2 icp3 iref vdd vss

* ---- sink: mirror of iref, binary legs ------------------------------
* Mref: the diode that sinks iref = 10 uA: 2 fingers of 1 um / 2 um,
* 5 uA a finger (Vgs ~ 0.48 V). L = 2 um and a moderate inversion
* level (rather than weak inversion) give the flattest output current
* over the legs' 0.25 .. 0.85 V drain range.
XMref iref iref vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* Mn0: 25 uA, always on (code 0 gives 25 uA): 5 fingers.
XMn0 ns iref vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
* Mn1..Mn4: 25, 50, 100, 200 uA: 5, 10, 20, 40 fingers.
XMn1 d1 iref vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMn2 d2 iref vss vss sg13_lv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMn3 d3 iref vss vss sg13_lv_nmos w=20u l=2u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
XMn4 d4 iref vss vss sg13_lv_nmos w=40u l=2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
* Ms1..Ms4: code switches in the legs' drains, gates on icp0..icp3 at
* vdd: width in proportion to the leg's current (2 um per 25 uA) so
* each drops the same ~10 mV and the legs keep equal drain voltages.
XMs1 ns icp0 d1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2 ns icp1 d2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMs3 ns icp2 d3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMs4 ns icp3 d4 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ---- source: one PMOS, trimmed by the amplifier --------------------
* MP: 128 um / 1 um (32 fingers): 400 uA (code 15) with only ~0.2 V
* across it at the slow corner (1.14 V, out = 0.9 V); 25 uA (code 0)
* near Vsg ~ 0.45 V. L = 1 um for lower flicker noise; its ~1 pF of
* gate capacitance is part of C1.
XMP pd vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* ---- steering switches ---------------------------------------------
* PMOS and NMOS pairs of equal width (10 um, 5 fingers, minimum L):
* equal gate-drain overlap, so the kicks of upb falling and dn rising
* into out cancel when both pulse together (the locked state). 10 um
* keeps the NMOS switch's drop at 400 uA to ~40 mV, which the sink legs
* need at out = 0.3 V; where a switch's source nears its gate's rail it
* works as a cascode.
XMup out upb pd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMud dum up pd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMdn out dn ns vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMdd dum dnb ns vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* ---- amplifier: rail-to-rail transconductor, output vbp ------------
* NMOS pair (active for out above ~0.45 V): 4 um / 1 um, 2 fingers,
* weak inversion at 2.5 uA. Tail Mt1: 1 finger of the sink (5 uA).
XM1a pa dum tn vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM1b pb out tn vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMt1 tn iref vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS pair (active for out below ~0.65 V): 8 um / 1 um, 4 fingers, in
* its own n-well tied to its sources (no body effect: 0.1 V more range
* toward vdd). Tail Mt2: 5 uA from the bias diode Mbp.
XM2a na dum tp tp sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2b nb out tp tp sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMt2 tp vbt vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Mirrors (fingers of 1 um / 2 um, long L for matching):
*   node pa: diode MPa carries i(M1a) + i(M2b)  (MN2bm adds i(M2b))
*   node na: diode MNa carries i(M2a) + i(M1b)  (MP1bm adds i(M1b))
*   vbp = [MPam (copy of pa) - MNam (copy of na)]
*       = ([i(M1a) - i(M1b)] + [i(M2b) - i(M2a)]) / 10
*       = (gm_n + gm_p) / 10 * (dum - out)
* Balanced at dum = out whichever pair is on; the output sits between
* two mirror drains, free of the input common mode (0.15 .. 1.05 V).
* The 10:1 output copies set the loop's low unity gain (gm1 = 15 uS with
* both pairs on) and a high output resistance (0.5 uA per side, L = 2 um:
* DC gain ~50 at vbp).
XMPa pa pa vdd vdd sg13_lv_pmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMPam vbp pa vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb pb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMP1bm na pb vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMNa na na vss vss sg13_lv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMNam vbp na vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNb nb nb vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMN2bm pa nb vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
* Bias of the PMOS tail: 1 finger of the sink (5 uA) into a diode equal
* to Mt2.
XMbn vbt iref vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp vbt vbt vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ---- compensation and the dummy's capacitor ------------------------
* Cc: 1 pF Miller capacitor, 26 um x 26 um, top plate on vbp, bottom
* plate on dum.
XCc vbp dum cap_cmim w=26u l=26u
* Cc's bottom plate to substrate: 676 um^2 * 5.2 aF/um^2 (the ~7 um of
* oxide under Metal5) plus fringe, ~5 fF, on the bottom-plate node dum.
Cbp_cc dum vss 5f
* Cb: 4 pF from vbp to vdd (52 um x 52 um, bottom plate on vdd, whose
* parasitic then loads no signal): with MP's gate (~1 pF) it makes vbp
* the loop's dominant node and keeps only x = Cc/(Cc+Cb+Cgs) = 0.167 of
* a dummy excursion on MP's gate; referred to vdd, MP's Vsg rides with
* the supply.
XCb vbp vdd cap_cmim w=52u l=52u
* Cd: 3 pF from dum to ground (44.7 um x 44.7 um, bottom plate on
* vss): holds dum while a one-sided pulse takes one of its currents
* away (200 uA for 20 ps moves it by ~1 mV).
XCd dum vss cap_cmim w=44.7u l=44.7u

* ---- estimated wire loads -------------------------------------------
* iref runs along all sink legs (~80 um): 5 fF.
Cw_iref iref vss 5f
Cw_ns ns vss 3f
Cw_d1 d1 vss 0.5f
Cw_d2 d2 vss 0.5f
Cw_d3 d3 vss 1f
Cw_d4 d4 vss 1f
Cw_pd pd vss 3f
Cw_vbp vbp vss 3f
Cw_dum dum vss 2f
* out leaves the block toward the filter: 5 fF.
Cw_out out vss 5f
Cw_tn tn vss 0.5f
Cw_tp tp vss 0.5f
Cw_pa pa vss 1f
Cw_pb pb vss 1f
Cw_na na vss 1f
Cw_nb nb vss 1f
Cw_vbt vbt vss 1f
.ends rafin_cp
