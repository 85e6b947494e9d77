* rafin_lf: third-order passive loop filter of rppd and cap_cmim, with
* hold switches to vmid.
*
* Topology. Node cp (the pump's output): R1 = 8 kohm in series with
* C1 = 75 pF to vss, C2 = 3.6 pF to vss; R3 = 15 kohm from cp to vctrl,
* C3 = 0.8 pF from vctrl to vss (the VCO's varactor adds to C3). While
* hold = 1 two NMOS switches tie C1's top plate and cp to vmid (C3
* follows through R3 in 12 ns), so the band search runs at a fixed
* vctrl; hold = 0 opens them.
*
* Loop design (Icp = 200 uA, Kvco = 150 MHz/V, N = 28.7,
* fref = 125 MHz): a second-order type-II design with b = C1/C2 = 21,
* plus the R3-C3 pole:
*   zero          fz = 1/(2 pi R1 C1)                       = 265 kHz
*   pole          fp = 1/(2 pi R1 C1 C2/(C1+C2))            = 5.79 MHz
*   third pole    f3 = 1/(2 pi R3 C3)                       = 13.3 MHz
*   open loop     G(s) = Icp/(2 pi) * Kvco/N * Z(s)/s, Z = vctrl/icp,
*                 Kvco = 2 pi * 150 MHz/V
*   unity gain    fc ~ sqrt(fz fp) = 1.24 MHz
*   phase margin  atan(sqrt(b+1)) - atan(1/sqrt(b+1)) - atan(fc/f3)
*                 = 77.9 - 12.1 - 5.3 = 60.5 deg (exact Z(s): 58.2 deg)
*   closed loop   -3 dB at 2.07 MHz, 1.5 dB peaking
*   |Z(cp)| at 1 MHz = 7.63 kohm, -26.6 deg (lf_tb_ac prints it)
* lf_tb_ac with the kit's devices (schematic, tt / ss / ff, Icp, Kvco
* and N held at the values above):
*   |Z(cp)| at 1 MHz  7.63 / 8.32 / 6.99 kohm
*   unity gain        1.234 / 1.327 / 1.141 MHz
*   phase margin      58.1 / 55.0 / 59.0 deg
*   closed loop       2.07 / 2.31 / 1.83 MHz
*   hold settling     0.80 / 1.02 / 0.63 us to 10 mV from 0.3 V away
*
* Kit values (resistors_mod.lib, capacitors_mod.lib, typical):
*   rppd: 260 ohm/sq (rsh_rppd), +-10 % at the corners (234 / 286);
*   its substrate capacitance is inside the kit model (terminal bn).
*   cap_cmim: 1.5 fF/um^2 (cap_carea) plus 0.04 fF/um of perimeter,
*   +-10 % at the corners; one cap_cmim at most 75 um x 75 um.
*   C1: 10 units of 70.7 um x 70.7 um (7.509 pF each) = 75.09 pF
*   C2: one 48.95 um square = 3.602 pF;  C3: one 23.05 um square
*   = 0.801 pF (area plus perimeter terms, typical)
*   R1: w = 2 um, l = 61.64 um (30.7 squares plus heads and contacts)
*   = 8.00 kohm; R3: w = 1 um, l = 58.11 um = 15.00 kohm: the kit
*   model's small-signal value at tt, set by an AC run of the resistor
*   alone.
*   Area: capacitors 49985 + 2396 + 531 um^2 = 0.053 mm^2 (the C1 array
*   with spacing ~0.06 mm^2); resistors 123 + 58 um^2.
* Bottom plates: every capacitor has its bottom plate (MINUS, the lower
* metal, the plate that faces the substrate) on vss and its top plate on
* the signal. The bottom plates' own capacitance to the substrate,
* about 5.2 aF/um^2 through the ~7 um of oxide under Metal5, some
* 0.27 pF for the C1 array, thus sits between vss and the substrate and
* loads no signal node; the top plates see only wiring (the estimated
* wire loads below).
* Hold switches: NMOS 8 um / 0.13 um, gate on hold; with hold = vdd and
* vmid ~0.6 V (Vgs ~0.6 V) each is a few hundred ohms, small against
* vmid's 2.4 kohm (the settling above is set by vmid's divider). Off
* (hold = 0, Vgs <= -0.3 V over the 0.3-0.9 V window) they leak well
* under 1 nA. Junctions: as = ad = w*0.34u with the
* fingers' shared strips (the kit's geometry rule).
* Device count: 2 MOS.
.subckt rafin_lf cp vctrl hold vmid vss

* R1: 8 kohm, w = 2 um.
XR1 cp c1t vss rppd w=2u l=61.64u
* C1: 75 pF as 10 parallel 70.7 um squares, top plate on c1t.
XC1 c1t vss cap_cmim w=70.7u l=70.7u m=10
* C2: 3.6 pF, top plate on cp.
XC2 cp vss cap_cmim w=48.95u l=48.95u
* R3: 15 kohm, w = 1 um.
XR3 cp vctrl vss rppd w=1u l=58.11u
* C3: 0.8 pF, top plate on vctrl.
XC3 vctrl vss cap_cmim w=23.05u l=23.05u
* hold switches: C1's top plate and cp to vmid.
XMh1 c1t hold vmid vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMh2 cp hold vmid vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* ---- estimated wire loads -------------------------------------------
* c1t runs across the 10-unit array (~0.3 mm): 20 fF; cp and vctrl
* leave the block toward the pump and the VCO: 5 fF each.
Cw_c1t c1t vss 20f
Cw_cp cp vss 5f
Cw_vctrl vctrl vss 5f
.ends rafin_lf
