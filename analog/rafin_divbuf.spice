* rafin_divbuf: buffer from the VCO tank to the divider's first 2/3 cell.
*
* Ports: inp inn out vdd vss
*   inp, inn  the tank (rafin_vco outp, outn)
*   out       rail-to-rail clock to rafin_div23_tspc (12.7 um of clocked
*             gates, about 15 fF with its wire); out is the inverse of inp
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
*   Coupling: Cc = 38 fF against about 14 fF of inverter input (gate plus
*   Miller, 3 / 6 um) passes 0.73 of the tank's single-ended swing: 0.2-0.3 V
*   amplitude at the first gate over the bands and corners.
*   Bias: Rf = 30 kohm; seen at the input it is Rf / (1 + A), A about 3, so the
*   coupling's high-pass corner is 1 / (2 pi * 7.5 kohm * 52 fF) = 0.41 GHz,
*   an octave and more below 3.3 GHz.
*   Gain: the self-biased stage sits at mid-rail with both devices at
*   Vgs = vdd/2 (0.57 V at ss, near threshold), so its gain is small: at ss,
*   4.5 GHz, the stages of the former 2/4, 2/4, 3/6 um chain gave 1.1 each
*   (0.45 Vpp at the first gate, 0.74 Vpp at out: the stages are slew-bound,
*   I / (w C) of about 0.3 V for 0.2 mA into 20 fF). Three stages are needed
*   for a rail-to-rail output with the least tank swing; two stages (1/2 um,
*   then 2/4 um) reached only 0.18-0.81 V even in band 15 at ss, and a fourth
*   stage (2/4, 2/4, 2/4, 4/8 um) shifted its duty cycle and stuck the TSPC
*   cell at ss, 4.5 GHz (sandbox runs, schematic). With the first cell's
*   third flop (its retimed flag) fin carries 12.7 um of clocked gates: the
*   2/4, 2/4, 3/6 um chain then left the first cell dividing 29 by 30 at ss,
*   3.5875 GHz, so the stages are 3/6, 3/6 and 5/10 um: fin 0.02-1.15 V at
*   ss, 3.8 GHz, from a 0.3 V tank through 515 ohm (mmd bench). At ss cold
*   (-40 C) fin still reaches only 0.18-1.13 V at 3.5875 GHz (see rafin_mmd).
*   The tank load: each node sees 38 fF in series with about 10 fF, i.e.
*   about 8 fF, taken into the VCO's tuning plan.
*   Current: about 0.5 mA at tt (the two self-biased stages conduct at their
*   trip point, 3/6 um each; the last stage charges about 20 fF at 3.6 GHz,
*   C V^2 f = 0.1 mW).
*
* Junction areas and perimeters: single fingers, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um) (the kit's rule for one finger).
* Estimated wire loads: 1 fF on each internal node (a few um of Metal1/2),
* 2 fF on out (the run to the first divider cell beside it).

.subckt rafin_divbuf inp inn out vdd vss
* coupling capacitors, 5 um x 5 um MIM = 38 fF: 0.8 of the swing to the gate
XCcp inp gp cap_cmim w=5u l=5u
XCcn inn gn cap_cmim w=5u l=5u

* first stage, self-biased: NMOS 3 um / PMOS 6 um (PMOS twice as wide to put
* the trip point near mid-rail for the larger gm of both halves); this size
* draws about 0.15 mA at its trip point and loads the tank by 10 fF
XMn1 x gp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp1 x gp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* bias resistor 30 kohm (0.5 um x 57.7 um rppd): high-pass corner 0.44 GHz
XRf1 x gp vss rppd w=0.5u l=57.7u

* dummy first stage on inn: same as the first stage, so the tank is balanced
XMn1d y gn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp1d y gn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRf1d y gn vss rppd w=0.5u l=57.7u

* second stage, same size as the first (fanout 1: the most small-signal gain
* per stage at 3.9 GHz)
XMn2 z x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp2 z x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* output stage: NMOS 5 um / PMOS 10 um drive the TSPC cell's 15 fF (fanout
* 1.7 from the second stage)
XMn3 out z vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMp3 out z vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* estimated wire loads
Cw_gp gp vss 1f
Cw_gn gn vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
Cw_z z vss 1f
Cw_out out vss 2f
.ends rafin_divbuf
