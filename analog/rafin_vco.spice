* rafin_vco: NMOS cross-coupled LC VCO with a MOS varactor and a 4-bit
* switched MIM bank, 3.55-3.70 GHz at every corner.
*
* Ports: vctrl b0 b1 b2 b3 outp outn itail vdd vss
*   vctrl       control voltage (loop filter output); frequency rises with it
*   b0..b3      band code, bit 0 first, 0 / vdd logic levels; code 0 is the
*               lowest frequency
*   outp, outn  the tank (to rafin_divbuf and rafin_obuf)
*   itail       reference current input: rafin_bias sources ivco_ref into it,
*               a copy of its bandgap current: 49.8 uA at tt, 44.5-56.7 uA
*               over the corners (vco bench, below)
*   vdd, vss    supplies
*
* Topology. The centre-tapped coil (rafin_coil, 4 nH differential, Q 11) has
* its tap at vdd; an NMOS cross-coupled pair (XM1, XM2) is the negative
* resistance; an NMOS tail (XMt) mirrors the reference from the
* diode-connected XMd at 28:1 (1.4 mA at tt). Tuning: two NMOS varactors (quasi-static model)
* with their gates on the tank and their source/drain on vctrl, and a fixed
* MIM capacitor across the tank. Bands: per bit k, a MIM capacitor from each
* tank node to a bottom plate (akp, akn), an NMOS switch between the two
* bottom plates with its gate tied to vdd, and a 30 kohm rppd from each bottom
* plate to the bit line bk.
*   bk = 0: the bottom plates sit at 0 V, the switch has Vgs = vdd and is on:
*           the two capacitors are in the tank (code 0 = every capacitor in =
*           the lowest frequency, without an inverter per bit).
*   bk = 1: the bottom plates sit at vdd, the switch has Vgs = 0 and is off,
*           its junctions reverse-biased by vdd (the least off capacitance);
*           the bottom plates follow the tank through the MIM capacitors, and
*           any conduction on their low swings only pumps them higher.
*
* Equations and the numbers they give (tt; Ldiff = 4 nH, see rafin_coil;
* "the tt run" below is the vco bench, tt, 2026-12-22 02:03-02:04 UTC,
* schematic, 4 ps steps, 82 s of ngspice, with rafin_bias's 49.8 uA in the
* tail's reference; "the corner runs" are that bench at ss and ss_cold
* 01:57-01:59, ff 02:03-02:04 and ff_hot 02:04-02:06 UTC, 78-107 s of
* ngspice a corner):
*   f = 1 / (2 pi sqrt(Ldiff * Cdiff)); the tank needs 0.98 pF from each node
*   to ground at 3.6 GHz (1.16 pF at 3.31 GHz, 0.82 pF at 3.92 GHz).
*   Per node at the top of the range: pair, coil winding, buffers, varactor at
*   its least, the bank's off capacitance and wires about 0.31 pF; the fixed
*   capacitor adds 2 * 0.2583 pF = 0.517 pF a node (cap_cmim 13.07 um
*   square, AC at 3.6 GHz, tt, a trial deck of the kit's model, 2026-12-22
*   01:43 UTC); band 15 at vctrl 0.9 V runs at 3.9202 GHz in the tt run:
*   0.82 pF a node with 4 nH.
*   Kvco = (f / 2C) * dC/dV: 150 MHz/V at 3.6 GHz needs dC/dvctrl = 80 fF/V per
*   node once the C-V is averaged over the tank's swing. The varactor is 16
*   unit cells of 5.25 um x 0.13 um (quasi-static model: about 163 fF at
*   vctrl 0.3 V, 109 fF at 0.9 V with the gate at 1.2 V, small-signal):
*   Kvco 154.6 MHz/V in band 8 over 0.55-0.65 V, 136.6-180.2 MHz/V from
*   band 0 to band 15 (the tt run; 149.6-179.1 at ss, 124.9-177.2 at ff,
*   162.1-195.3 at ss_cold, 113.5-168.1 at ff_hot, the corner runs).
*   Why minimum length: the halo implants raise a 0.13 um channel's threshold
*   by about 0.13 V over a 0.5 um one, which puts the C-V step (Vgs = v(tank)
*   - vctrl near threshold, the tank's mean at vdd) near vctrl = 0.65 V
*   instead of 0.75 V: Kvco of band 8 then runs 107 / 155 / 160 MHz/V over
*   0.3-0.55 / 0.55-0.65 / 0.65-0.9 V (the secants between the tt run's
*   four points), where a 0.5 um varactor gave 105-200 MHz/V over
*   0.45-0.75 V (see the failure note on the varactor's centre).
*   Why unit cells: the kit's RF model (rfmode=1) puts a fixed gate access
*   resistance (rgo = 40 ohm) on every device, so one 58 um device has
*   Q = 1 / (w R C) of only 7-11 at 3.6 GHz; unit cells in parallel, each
*   with its own gate contact, give Q = 50-100 (the quasi-static model with
*   that resistance put back: see "Varactor model").
*   Bank: per node the bit capacitors are 26.0, 47.4, 90.6 and 177 fF (MIM
*   1.5 fF/um^2 plus 40 aF/um of edge); bit 0 is 15 % above binary and bits 1
*   and 2 6 % and 2 %, to make up for the fixed bias resistor and wire on
*   each bottom plate, which weigh most on the smallest capacitor. The bank's
*   bit weights, fitted to 1 / f^2 of the 16 bands at vctrl 0.6 V, are
*   1 : 1.93 : 3.81 : 7.59 in the tt run. The 15 steps and the varactor
*   cover 3.30-3.92 GHz at tt (the tt run); the MIM spread of +-10 % and
*   the MOS corners move that to 3.20-3.83 GHz at ss and ss_cold and
*   3.42-4.00 GHz at ff and ff_hot (the corner runs), over 3 % beyond
*   3.70 GHz at ss and below 3.55 GHz at ff.
*   Switch: Ron = 666 ohm.um / W at Vgs = 1.2 V (simulated, tt); W scales with
*   the capacitor (6, 12, 24, 48 um) so each bit has about the same switch Q:
*   Q = 1 / (w * (Ron/2) * C) = 1 / (2 pi 3.6 GHz * 6.9 ohm * 177 fF) = 36,
*   against the coil's 11. Off, the switch's junctions (about 0.6 fF/um) in
*   series with the capacitor leave 15-25 % of it in the tank.
*   Amplitude (current-limited, NMOS-only pair): A = Itail * Rp / pi single-
*   ended; Rp (loaded tank, differential, small-signal) runs from 670 ohm
*   (ss, code 0) to 1.03 kohm (ff, code 15), a loaded Q of 8.1-9.9. The tail
*   takes 28 x 44.5-56.7 uA (rafin_bias's bandgap copy; 1.23-1.73 mA of core
*   current over the corners), which gives 0.28 V a side at the least (ss,
*   band 0 at vctrl 0.3 V: amp_min_v 0.282 V; ss_cold 0.290, tt 0.337, ff
*   0.399, ff_hot 0.399) and 0.50 V at the most (ff, band 15: a differential
*   peak of 1.009 V) over the bands and corners (the corner runs). The tank
*   then peaks at 1.73 V (vdd + 0.47 V, ff, band 15), and still drives the
*   buffers rail to rail in the bottom band at ss (divbuf_swing_min_v 1.23 V).
*   With the beta multiplier's PTAT reference (32.4 uA at ss_cold) band 0
*   decayed towards 0.18-0.23 V a side at ss_cold and the bench stopped
*   there (see rafin_bias). Start-up: gm of each pair device > 2 / Rp = 3 mS
*   at the worst (code 0); 20 um devices at 0.6 mA give several times that.
*   Peak voltages over a steady cycle, the largest over the 64 points of
*   each corner run (the vco bench's figures, tt / ss / ff / ss_cold /
*   ff_hot, V), against the kit's process specification (SG13G2 Process
*   Specification Rev. 1.2, section 2.1 NMOS: VGS <= 1,65 V at 125 C;
*   BVDSS 2.0 V at least) and its model library's 1.5 V drain-source range:
*     pair Vgs / Vds  0.99 / 0.93 / 1.08 / 0.94 / 1.03 (Vgd 0.79-1.01)
*     tail Vds        0.67 / 0.58 / 0.73 / 0.55 / 0.75
*     varactor Vgs    1.29 / 1.16 / 1.43 / 1.15 / 1.41 (the most: 0.22 V
*                     below 1.65)
*     band switch Vgs 1.29 / 1.22 / 1.34 / 1.23 / 1.33 (on, plates below
*                     ground), Vds 0.77 / 0.70 / 0.84 / 0.72 / 0.77 (off)
*     divider buffer input pair Vgs 1.13 / 1.05 / 1.24 / 1.04 / 1.23
*
* Varactor model. The kit's RF model of sg13_lv_nmos (rfmode=1) adds to
* every instance a non-quasi-static channel of five collocation nodes and
* gate and bulk resistance networks; in the whole transistor loop those
* nodes packed 41 of every 63 time points of a VCO period into two ~40 ps
* windows and rejected 14 % of the steps. The varactors therefore use the
* kit's quasi-static model (rfmode=0), which has no gate resistance, with
* the cells' gate access resistance put back as a series resistor, 72 ohm
* a cell (the RF model's rgo = 40 ohm plus its sheet term over one 5.25 um
* finger): 4.5 ohm from each tank node to its 16 cells, the value at which
* the quasi-static cells' Q at 3.6 GHz equals the RF model's at the
* window's middle (ac, tt, gate at 1.2 V, 11 cells at 6.5 ohm, the same
* 72 ohm a cell: Q 53.0 against 53.1 at vctrl 0.6 V, 47.8 against 54.3 at
* 0.3 V, 71.6 against 101.9 at 0.9 V). The resistor is a parasitic
* estimate, like the wire loads, not a drawn part. The quasi-static C-V
* spans less over the window (112 to 75 fF for 11 cells, where the RF
* model gives 120 to 63 fF), so 16 cells replace the RF model's 11 and the
* fixed capacitor shrinks from 13.57 to 13.07 um square to keep the bands
* where they were: band 8 at 0.3 / 0.55 / 0.6 / 0.65 / 0.9 V runs at
* 3.5492 / 3.5761 / 3.5838 / 3.5920 / 3.6331 GHz against the RF model's
* 3.5494 / 3.5763 / 3.5841 / 3.5924 / 3.6359 (Kvco 155 and 164 MHz/V
* against 156 and 167 either side of 0.6 V), band 0 at 0.3 V 3.3024
* against 3.3054 GHz, band 15 at 0.9 V 3.9176 against 3.9208 GHz, the
* differential swing 2-4 % lower in bands 0 and 8 (1.465 against 1.496 Vpp
* in band 8 at 0.6 V) (the vco bench's deck at 4 ps, tt, schematic,
* 2026-12-20 12:11-12:14 UTC). On the loop's open-loop deck (tt, 40 ns)
* the quasi-static cells took 125 points a ns, every step at the 8 ps bound
* and none rejected, against 213 and 13 % rejected with the RF model:
* 1.8-2.0 s of ngspice a nanosecond against 3.8 (2026-12-20 11:55-12:05
* UTC, schematic, 8 cores at load 4-8).

* Band switching: each bottom plate settles through its 30 kohm in about
* 30 kohm * 0.2 pF = 6 ns (largest bit), well inside a band-search count.
*
* Junction areas and perimeters (as ad ps pd): the kit's own rule for a
* multi-finger device with outer diffusions 0.34 um and shared inner ones
* 0.38 um long; even finger counts put the drain on the inner diffusions;
* single fingers as = ad = w * 0.34 um, ps = pd = 2 * (w + 0.34 um).
* Estimated wire loads: 5 fF on each tank node (about 50 um of wide top-metal
* run from the coil to the pair, bank and buffers), 2 fF on the tail and on
* itail, 1 fF on each bottom plate.

.subckt rafin_vco vctrl b0 b1 b2 b3 outp outn itail vdd vss
* the coil, centre tap at vdd
Xcoil outp outn vdd vss rafin_coil

* cross-coupled pair: 20 um (8 fingers of 2.5 um), minimum length for the
* most gm per fF; in the first sizing trials (an ideal 50 uA reference)
* 10 um left ss code 0 at 0.21 V amplitude and 30 um gave only 4 % more
* than 20 um for 10 fF more on each node; 20 um gives 0.28 V at ss, band 0
* (the corner runs, above)
XM1 outp outn tail vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XM2 outn outp tail vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* tail mirror 28:1, 0.5 um long for output resistance and low flicker noise,
* 2 um fingers in both: diode 2 fingers (Vgs 0.49 V at 49.8 uA, tt), tail 56
* fingers = 1.4 mA at tt; the tail node stays 0.45-0.75 V (its Vds over the
* cycle, the corner runs)
XMd itail itail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMt tail itail vss vss sg13_lv_nmos w=112u l=0.5u ng=56 as=21.88p ad=21.28p ps=137.9u pd=133.3u

* varactors: gate on the tank, source/drain on vctrl, bulk at vss; rising
* vctrl lowers Vgs = v(tank) - vctrl towards depletion, so C falls and f
* rises. 16 unit cells (m=16) of one 5.25 um x 0.13 um finger each: minimum
* length centres the C-V step in the window, the unit cells keep each
* cell's gate resistance from spoiling the tank's Q (see above); the cell
* count sets Kvco (with the RF model 11 cells gave 155-183 MHz/V at tt and
* 12 gave 167-201; with the quasi-static model 11 gave 100-116 in band 8,
* 16 gave 155-166 in the trials of the varactor model, below, and give
* 154.6 in band 8 at tt, the tt run).
* The kit's quasi-static model (rfmode=0) with the cells' gate access
* resistance as Rgp, Rgn (see "Varactor model" above): the RF model's NQS
* collocation nodes set 40 % of the whole loop's time points.
* Junctions per cell: as = ad = 5.25 um * 0.34 um, ps = pd = 2 * (5.25 + 0.34) um
Rgp outp gp 4.5
Rgn outn gn 4.5
XMvp vctrl gp vctrl vss sg13_lv_nmos w=5.25u l=0.13u ng=1 m=16 rfmode=0 as=1.785p ad=1.785p ps=11.18u pd=11.18u
XMvn vctrl gn vctrl vss sg13_lv_nmos w=5.25u l=0.13u ng=1 m=16 rfmode=0 as=1.785p ad=1.785p ps=11.18u pd=11.18u

* fixed tank capacitor across the tank: 13.07 um square = 258 fF differential
* (0.517 pF per node, see above), sets the range's centre near 3.6 GHz
XCf outp outn cap_cmim w=13.07u l=13.07u

* band bit 0: 26.0 fF per node (4.11 um square), switch 6 um
XC0p outp a0p cap_cmim w=4.11u l=4.11u
XC0n outn a0n cap_cmim w=4.11u l=4.11u
XMs0 a0p vdd a0n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* 30 kohm bias resistors (0.5 um x 57.7 um rppd, 260 ohm/sq): all eight
* lower the tank's Rp by 5 % at code 15 (about 0.6 % each, small-signal) and
* settle the plates within 6 ns
XR0p a0p b0 vss rppd w=0.5u l=57.7u
XR0n a0n b0 vss rppd w=0.5u l=57.7u

* band bit 1: 47.4 fF per node (4.11 um x 7.54 um), switch 12 um
XC1p outp a1p cap_cmim w=4.11u l=7.54u
XC1n outn a1n cap_cmim w=4.11u l=7.54u
XMs1 a1p vdd a1n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XR1p a1p b1 vss rppd w=0.5u l=57.7u
XR1n a1n b1 vss rppd w=0.5u l=57.7u

* band bit 2: 90.6 fF per node (7.72 um square), switch 24 um
XC2p outp a2p cap_cmim w=7.72u l=7.72u
XC2n outn a2n cap_cmim w=7.72u l=7.72u
XMs2 a2p vdd a2n vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XR2p a2p b2 vss rppd w=0.5u l=57.7u
XR2n a2n b2 vss rppd w=0.5u l=57.7u

* band bit 3: 177 fF per node (7.64 um x 15.28 um), switch 48 um
XC3p outp a3p cap_cmim w=7.64u l=15.28u
XC3n outn a3n cap_cmim w=7.64u l=15.28u
XMs3 a3p vdd a3n vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
XR3p a3p b3 vss rppd w=0.5u l=57.7u
XR3n a3n b3 vss rppd w=0.5u l=57.7u

* estimated wire loads
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_tail tail vss 2f
Cw_itail itail vss 2f
Cw_a0p a0p vss 1f
Cw_a0n a0n vss 1f
Cw_a1p a1p vss 1f
Cw_a1n a1n vss 1f
Cw_a2p a2p vss 1f
Cw_a2n a2n vss 1f
Cw_a3p a3p vss 1f
Cw_a3n a3n vss 1f
.ends rafin_vco
