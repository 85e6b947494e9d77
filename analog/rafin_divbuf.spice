* rafin_divbuf: buffer from the VCO tank to the divider's first 2/3 cell.
*
* Ports: inp inn out vdd vss
*   inp, inn  the tank (rafin_vco outp, outn)
*   out       rail-to-rail clock to rafin_div23_tspc (clock input about
*             8-10 fF); out is the inverse of inp
*   vdd, vss  supplies
*
* Topology. inp is AC-coupled through a MIM capacitor to a self-biased
* inverter (an rppd resistor from its output to its input holds the input at
* the inverter's own trip point); two more inverters make the rail-to-rail
* clock. inn carries the same coupling capacitor and self-biased inverter as a
* dummy, so that both tank nodes see the same load and the tank stays
* balanced; the dummy's output drives nothing but its wire.
*
* Equations and numbers (tt unless said):
*   Coupling: Cc = 38 fF against about 10 fF of inverter input (gate plus
*   Miller) passes 0.8 of the tank's single-ended swing: 0.2-0.35 V amplitude
*   at the first gate over the bands and corners.
*   Bias: Rf = 30 kohm; seen at the input it is Rf / (1 + A), A about 3, so the
*   coupling's high-pass corner is 1 / (2 pi * 7.5 kohm * 48 fF) = 0.44 GHz,
*   an octave and more below 3.3 GHz.
*   Gain: the self-biased stage sits at mid-rail with both devices at
*   Vgs = vdd/2 (0.57 V at ss, near threshold), so its gain at 3.9 GHz is only
*   gm / (w C) of 2-3; three stages are needed for a rail-to-rail output with
*   the least tank swing (ss, band 0, 0.26 V amplitude); two stages (1/2 um,
*   then 2/4 um) reached only 0.18-0.81 V even in band 15 at ss.
*   The tank load: each node sees 38 fF in series with about 10 fF, i.e.
*   about 8 fF, taken into the VCO's tuning plan.
*   Current: about 0.33 mA at tt (the self-biased stages conduct at their trip
*   point; the last stage charges 10 fF + 2 fF at 3.6 GHz, C V^2 f = 0.06 mW).
*
* Junction areas and perimeters: single fingers, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um) (the kit's rule for one finger).
* Estimated wire loads: 1 fF on each internal node (a few um of Metal1/2),
* 2 fF on out (the run to the first divider cell beside it).

.subckt rafin_divbuf inp inn out vdd vss
* coupling capacitors, 5 um x 5 um MIM = 38 fF: 0.8 of the swing to the gate
XCcp inp gp cap_cmim w=5u l=5u
XCcn inn gn cap_cmim w=5u l=5u

* first stage, self-biased: NMOS 2 um / PMOS 4 um (PMOS twice as wide to put
* the trip point near mid-rail for the larger gm of both halves); this size
* draws about 0.1 mA at its trip point and loads the tank by 8 fF
XMn1 x gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1 x gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias resistor 30 kohm (0.5 um x 57.7 um rppd): high-pass corner 0.44 GHz
XRf1 x gp vss rppd w=0.5u l=57.7u

* dummy first stage on inn: same as the first stage, so the tank is balanced
XMn1d y gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1d y gn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRf1d y gn vss rppd w=0.5u l=57.7u

* second stage, same size as the first (fanout 1: the most small-signal gain
* per stage at 3.9 GHz)
XMn2 z x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 z x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage: NMOS 3 um / PMOS 6 um drive the TSPC cell's 10 fF with
* 20-80 % edges of about 25 ps at tt (about 40 ps at ss)
XMn3 out z vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp3 out z vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* estimated wire loads
Cw_gp gp vss 1f
Cw_gn gn vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
Cw_z z vss 1f
Cw_out out vss 2f
.ends rafin_divbuf
