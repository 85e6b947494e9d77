* rafin_divbuf: buffer from the VCO tank to the divider's first 2/3 cell.
*
* Ports: inp inn out vdd vss
*   inp, inn  the tank (rafin_vco outp, outn; common mode vdd through the
*             coil, 0.28-0.50 V a side over the bands and corners: vco
*             bench, five corners, 2026-12-22 01:57-02:06 UTC, schematic)
*   out       rail-to-rail clock to rafin_div23_tspc (15.9 um of clocked
*             gates, about 30 fF with its wire); out is the inverse of inp
*   vdd, vss  supplies
*
* Topology. Differential, from both tank nodes, DC-coupled, four stages:
*   stage 1, a CML pair: NMOS gates on inn and inp (the tank's common mode is
*            vdd, so the pair needs no bias network), rppd loads, an rppd
*            tail. The tank's differential amplitude (0.54-1.01 V, the same
*            runs) switches the pair fully at every corner, so stage 1
*            gives the same swing in every band;
*   stage 2, a five-transistor amplifier: NMOS pair on stage 1's outputs, a
*            PMOS mirror, an rppd tail; one node s from about 0.15 V to
*            within 0.25 V of vdd;
*   stages 3 and 4, inverters: rail-to-rail out.
* The former buffer (one tank node AC-coupled into a chain of self-biased
* inverters, a dummy on the other) sat at its trip point with 0.57 V of gate
* voltage at ss and had too little gain: 0.12-0.97 V at ss cold, 3.5875 GHz.
*
* DC state. Stage 1's loads differ by 4 % (4.5 / 4.7 um), so with no tank
* signal (inp = inn, the loop's operating point) stage 1 is off balance by
* about 10 mV, stage 2 puts s at 0.34-0.53 V, below stage 3's trip point,
* and out sits at 0 V at tt, ss, ss cold and ff (op, schematic,
* 2026-12-20 17:38 UTC): the first cell's clock is at a rail in the operating
* point, where the self-biased chain held it at mid-rail (0.52-0.58 V), every
* clocked device of the first cell half on. Against the tank's 0.5 V or more
* of differential amplitude the offset is 2 % of the swing.
*
* Sizes and why (sandbox runs of this buffer loaded by rafin_div23_tspc, the
* tank a 0.3 V sine a side through 50 ohm, schematic, 2026-12-20
* 17:20-17:50 UTC; the failure note on the divider buffer's second stage):
*   Stage 1: 4 um pair (6-8 fF of gate on each tank node); the tail (rppd
*   1 x 3 um, about 0.85 kohm) sits at vdd - Vgs, so the current tracks
*   vdd - Vgs; loads 1 x 4.5 / 4.7 um (about 1.25 kohm): on, op swing
*   0.63-1.04 V at ss cold, 0.64-1.06 V at tt (4.4 GHz); load and tail are
*   the same rppd, so the swing does not follow the resistor's corner. Pole
*   1.25 kohm x about 25 fF (stage 2's gates, wire): 5 GHz, and the pair
*   is switched, so it limits only the edges.
*   Stage 2: 9 um pair, 12 um mirror, an rppd tail (4.5 x 4 um, about
*   0.25 kohm) that sits near 0.4 V, so the pair switches fully on 0.4 V of
*   input (an NMOS tail with its gate on vdd held that node near 0.1 V, both
*   halves stayed on and s reached only 0.16-0.85 V at ss, 4.4 GHz).
*   Stage 3: 7.5 / 9 um, a trip point below mid-rail: s rises through the
*   mirror more slowly than it falls, and this sets out's duty cycle to
*   0.45-0.58 over the five corners at 4.4 GHz (7.5 / 15 um gave 0.3 at ss).
*   Stage 4: 7.5 / 15 um into the first cell's 30 fF.
*   out at 4.4 GHz: -0.05-1.19 V at ss, -0.09-1.22 V at ss cold, rail to rail
*   at tt, ff and ff hot.
*   The tank load: each node sees one 4 um NMOS gate, partly bootstrapped by
*   the pair's common source, where the former AC coupling showed about
*   8 fF: see the vco bench's figures in the failure note on the divider's
*   speed at ss.
*   Current at 3.5875 GHz, ratio 28: this buffer 1.81 mA at tt and 1.49 mA
*   at ss, the divider behind it 0.45 and 0.40 mA (a copy of the mmd
*   bench's deck with the buffer on a supply of its own, mean over 20-40 ns
*   from the power-up, 2026-12-21 06:40-06:42 UTC, schematic); buffer and
*   divider together 1.86-2.76 mA over the five corners (the mmd bench's
*   power_uw, 2026-12-20 17:59-18:34 UTC, schematic). The former buffer drew
*   0.3-0.5 mA. Both tails are rppd resistors (no current source), so the
*   current follows vdd - Vgs and the resistor's corner.
*
* Junction areas and perimeters: single fingers, as = ad = w * 0.34 um,
* ps = pd = 2 * (w + 0.34 um) (the kit's rule for one finger).
* Estimated wire loads: 1 fF on each internal node (a few um of Metal1/2),
* 2 fF on out (the run to the first divider cell beside it).
* Devices: 10 MOS, 4 rppd.

.subckt rafin_divbuf inp inn out vdd vss
* ---- stage 1: CML pair on the tank, DC-coupled -------------------------
* on is low while inn is high; 4 um each
XM1 on inn cs vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 op inp cs vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail 1 x 3 um; loads 1 x 4.5 and 4.7 um (the 4 % that sets the DC state)
XRt cs vss vss rppd w=1u l=3u
XRa vdd on vss rppd w=1u l=4.5u
XRb vdd op vss rppd w=1u l=4.7u

* ---- stage 2: differential to single-ended ------------------------------
* s falls while on is high (M4's gate): s, and out, are high while inn is high
XM3 d3 op cs2 vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XM4 s on cs2 vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XM5 d3 d3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM6 s d3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* tail: rppd 4.5 x 4 um, the pair's source near 0.4 V
XR7 cs2 vss vss rppd w=4.5u l=4u

* ---- stages 3 and 4: inverters -----------------------------------------
XMn8 t s vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMp8 t s vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMn9 out t vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMp9 out t vdd vdd sg13_lv_pmos w=15u l=0.13u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* ---- estimated wire loads ---------------------------------------------
Cw_on on vss 1f
Cw_op op vss 1f
Cw_cs cs vss 1f
Cw_d3 d3 vss 1f
Cw_s s vss 1f
Cw_t t vss 1f
Cw_out out vss 2f
.ends rafin_divbuf
