* rafin_obuf: output buffer from the VCO tank to the transceiver's LO.
*
* Ports: inp inn outp outn vdd vss
*   inp, inn    the tank (rafin_vco outp, outn)
*   outp, outn  the LO, in phase with inp / inn
*   vdd, vss    supplies
*
* Load it is designed for: 50 fF on each output, the mixer's switch gates and
* the wire to them (the datasheet's LO load).
*
* Topology. Two identical halves, one per tank node: a MIM coupling capacitor
* into a self-biased inverter (rppd from its output to its input), then a
* driver inverter onto the 50 fF load. The halves share nothing, so the tank
* sees the same load on both nodes.
*
* Equations and numbers (tt unless said):
*   Coupling: Cc = 75 fF against about 25 fF of first-stage input (gate plus
*   Miller) passes 0.75 of the tank's swing.
*   Bias: Rf = 20 kohm, about 5 kohm at the input with the stage's gain of
*   about 3, so the high-pass corner is 1 / (2 pi * 5 kohm * 100 fF) = 0.3 GHz.
*   Drive: 50 fF at 3.9 GHz, 20-80 % in 30 ps, needs 50 fF * 0.7 V / 30 ps =
*   1.2 mA of peak current: a 10 um / 20 um driver; its gate (about 40 fF)
*   sets the first stage, 6 um / 12 um, for a fanout of about 3.
*   Two stages reach within 0.05 V of the rails from a 0.26 V sine a side
*   (the sizing trials), less than the tank's least amplitude, 0.28 V a
*   side (ss, band 0 at vctrl 0.3 V; vco bench, 2026-12-22 01:57-01:58 UTC,
*   schematic); a 4 um / 8 um first stage behind 52 fF left 0.14 V to
*   0.96 V there.
*   Current: about 1.1 mA at tt, of which C V^2 f = 50 fF * 1.44 V^2 * 3.6 GHz
*   = 0.26 mW a side is the load itself.
*
* Junction areas and perimeters: the kit's own rule for multi-finger devices
* (outer diffusions 0.34 um, shared inner ones 0.38 um, drains inner).
* Estimated wire loads: 1 fF on each internal node, 3 fF on each output (the
* buffer's own output run; the 50 fF of the LO load is the bench's).

.subckt rafin_obuf inp inn outp outn vdd vss
* coupling capacitors, 7 um x 7 um MIM = 75 fF
XCcp inp gp cap_cmim w=7u l=7u
XCcn inn gn cap_cmim w=7u l=7u

* first stages, self-biased: NMOS 6 um (2 fingers) / PMOS 12 um (4 fingers),
* PMOS twice as wide for a trip point near mid-rail
XMn1p xp gp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp1p xp gp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMn1n xn gn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp1n xn gn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* bias resistors 20 kohm (0.5 um x 38 um rppd): high-pass corner 0.3 GHz
XRfp xp gp vss rppd w=0.5u l=38u
XRfn xn gn vss rppd w=0.5u l=38u

* drivers: NMOS 10 um / PMOS 20 um (4 fingers each) onto 50 fF
XMn2p outp xp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMp2p outp xp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMn2n outn xn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMp2n outn xn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* estimated wire loads
Cw_gp gp vss 1f
Cw_gn gn vss 1f
Cw_xp xp vss 1f
Cw_xn xn vss 1f
Cw_outp outp vss 3f
Cw_outn outn vss 3f
.ends rafin_obuf
