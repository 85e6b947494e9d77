* rafin_pfd: tri-state phase-frequency detector, two resettable
* dynamic flops and a delayed reset.
*
* Topology. Each side (ref -> up, fb -> dn) is a two-stage flop with its
* data input tied high:
*   x = NOR(clk, rst), dynamic while clk is high: armed (x = 1) once the
*       clock is low and no reset is on; a reset clears it (x = 0) and
*       it stays cleared until the clock has gone low again, so a reset
*       that ends while the clock is still high cannot re-arm the flop.
*   y = NAND(clk, x), dynamic while clk is low: falls on the clock's
*       rising edge if armed, holds low after the clock falls, and is
*       pulled high only by the reset (x = 0). y is the active-low up.
* Outputs: up = INV(TG(y)) and upb = INV(INV(y)) (dn, dnb alike): four
* identical output drivers (2 um / 5 um), each loaded by one 10 um
* steering switch of the pump (~20 fF) and its wire.
* Reset: rst = INV(INV(NOR(y_up, y_dn))): high when both flops are set;
* the NOR and two inverters are the delay that keeps the shortest
* up/dn pulse (~0.23 ns at tt) several times longer than the pump's
* switch edges (~40 ps), so the pump's current is fully on in the
* shortest pulse: no dead zone.
*
* Charge at zero phase error. The pump's PMOS switches (sources at
* ~0.8 V) conduct only for gate drive below ~0.3 V, its NMOS switches
* (sources at ~0.5 V) only above ~0.95 V, so complementary gate signals
* leave each pair briefly open at a transition, the source charges its
* drain node, and that charge goes wherever the next switch to close
* sends it. The charge a pulse delivers is then set by the two closing
* edges of a pair (up and upb rising for the PMOS pair, dn and dnb
* falling for the NMOS pair). With four identical drivers those edges
* have the same shape, so the delivered charge depends only weakly on
* where the switch thresholds sit (out's voltage, code, corner) and
* mainly on the path delays from y to the outputs: up's TG and upb's first inverter,
* dn's TG and dnb's first inverter. Their sizes below (dn side: TG NMOS
* 0.4 um, first inverter 1 um / 2.5 um; up side: 1 um, 1.6 um / 2 um)
* are the trim that nulls the net charge.
*
* Figures (pfd_tb_deadzone, schematic, pump at code 7 with out held at
* 0.6 V; tt / ss / ff):
*   shortest pulse (dn)        226 / 309 / 162 ps  (up: 255 / 354 / 181)
*   ref -> up, fb -> dn delay  105 / 145 / 81 ps,  136 / 191 / 102 ps
*   net charge at zero offset  -0.02 / -0.22 / +0.18 fC; at tt with out at
*                              0.3 / 0.9 V: -0.55 / +0.34 fC (short runs
*                              of the same circuit), i.e. within ~2.5 ps
*                              of static phase offset
*   slope over +-5 ps          0.229 / 0.240 / 0.226 fC/ps, 14-16 % above
*                              Icp * 1 ps: the NOR's delay shortens when
*                              one input arrives well before the other;
*                              over +-50 ps the slope is 4-7 % lower
*   power                      58 uW at tt (125 MHz)
* The complementary outputs are skewed by ~25 ps (up rises before upb
* falls, dnb falls before dn rises); the charge accounting above holds
* for that skew.
*
* Junction rule for every MOS (the kit's own finger geometry): with
* wf = w/ng, outer diffusion strips are 0.34 um long and shared inner
* strips 0.38 um; one finger: as = ad = w*0.34u, ps = pd = 2*(w+0.34u);
* several fingers: the drain takes the shared inner strips.
* Device count: 38 MOS.
.subckt rafin_pfd ref fb up upb dn dnb vdd vss

* ---- up side (clock ref) ---------------------------------------------
* x stage: series PMOS (ref, rst) arm x, NMOS (rst) clears it. The
* arming PMOS are 1 um (x has nanoseconds to arm); the clear is 2 um, as
* it is part of the reset time.
XMu1 xua ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu2 xu rst xua vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu3 xu rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* y stage: PMOS (x) pulls y up at reset; NMOS stack (ref on top, x
* below) pulls it down on ref's edge. 3 um each: y drives two output
* branches and the reset NOR (~10 fF) in ~30 ps.
XMu4 yu xu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMu5 yu ref yun vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMu6 yun xu vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* keeper: weak PMOS (0.15 um / 1 um, ~4 uA against the stack's ~0.5 mA)
* holds y high while the flop idles, so y is never a floating node and
* the operating point is defined; it is off while y is low.
XMu15 yu yub vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* up = INV(TG(y)): always-on transmission gate (1 um each), then the
* output driver.
XMu7 yu vdd yut vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu8 yu vss yut vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu9 up yut vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMu10 up yut vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* upb = INV(INV(y)): first inverter 1.6 um / 2 um, then the output
* driver.
XMu11 yub yu vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMu12 yub yu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMu13 upb yub vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMu14 upb yub vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- dn side (clock fb): the same flop ------------------------------
XMd1 xda fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 xd rst xda vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3 xd rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd4 yd xd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd5 yd fb ydn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd6 ydn xd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd15 yd ydb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* dn = INV(TG(y)): the TG's NMOS is 0.4 um (against 1 um on the up
* side), dnb's first inverter 1 um / 2.5 um (against 1.6 um / 2 um):
* these two are the trim that nulls the net charge at zero phase error
* (see the header).
XMd7 yd vdd ydt vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMd8 yd vss ydt vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd9 dn ydt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd10 dn ydt vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMd11 ydb yd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd12 ydb yd vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMd13 dnb ydb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd14 dnb ydb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- reset: NOR of the two active-low flop outputs, two inverters ----
* NOR: series PMOS 3 um each (the slow pull-up of a NOR), parallel NMOS
* 1 um.
XMr1 rna yu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr2 rn yd rna vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr3 rn yu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 rn yd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* delay inverters (1.5/3 um, then 3/6 um: the second drives the six
* gates on rst, ~12 fF).
XMr5 rnb rn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMr6 rnb rn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr7 rst rnb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr8 rst rnb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---- estimated wire loads -------------------------------------------
* short local nets inside a flop: 0.5 fF; y nets fan out to four gates
* and the other side's NOR: 1.5 fF; rst spans both flops: 3 fF; the
* outputs run to the pump: 5 fF.
Cw_xua xua vss 0.3f
Cw_xu xu vss 0.5f
Cw_yu yu vss 1.5f
Cw_yun yun vss 0.3f
Cw_yut yut vss 0.5f
Cw_yub yub vss 0.5f
Cw_xda xda vss 0.3f
Cw_xd xd vss 0.5f
Cw_yd yd vss 1.5f
Cw_ydn ydn vss 0.3f
Cw_ydt ydt vss 0.5f
Cw_ydb ydb vss 0.5f
Cw_rna rna vss 0.3f
Cw_rn rn vss 0.5f
Cw_rnb rnb vss 0.5f
Cw_rst rst vss 3f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
.ends rafin_pfd
