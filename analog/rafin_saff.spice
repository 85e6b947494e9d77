* rafin_saff: sense-amplifier flop; samples `d` (the DTC's output, the
* loop's feedback edge) on the rising edge of `clk` (the reference) and
* holds the decision for the whole reference cycle.
*
* Ports: clk d q qb vdd vss
*   clk    the 125 MHz reference, rail to rail
*   d      the feedback (rafin_dtc's out)
*   q, qb  q = 1 when the feedback edge leads (d already above vdd/2 at
*          the clock's edge), qb its complement; read by the logic about
*          4 ns after the edge
*   vdd, vss supplies
*
* Topology. Two inverters on d make a delayed copy dd and a complement d1
* between them; a StrongARM sense stage compares dd with d1, and a NAND SR
* latch holds its result:
*   clk low:  the tail XM0 is off; four PMOS precharge both outputs (oa,
*             ob) and both internal nodes (xa, xb) to vdd; the latch holds
*             (both its inputs high).
*   clk high: the tail turns on, the input pair (XM1 on dd, XM2 on d1)
*             discharges xa and xb, and the cross-coupled inverters
*             (XM3..XM6) regenerate: oa falls when dd > d1 (q = 1, d came
*             first), ob falls when dd < d1 (q = 0).
* Why a complement and a delay. The sense stage decides some 20-30 ps
* after the clock's vdd/2 crossing (the tail only conducts fully once clk
* is near vdd, and the precharge PMOS let go only above vdd - |Vtp|), so
* it samples late. Against a fixed vdd/2 reference (two equal rppd) the
* NMOS pair at 0.6 V was also slow, and q flipped only when d lagged by
* 150-200 ps; against INV(d) it flipped at +20..+30 ps. The inputs dd and
* d1 cross some 15-20 ps after d's own vdd/2 crossing, which moves the
* flip point back near zero. See the SAFF failure notes for what is left:
* close to the flip point the inputs swap while the stage regenerates, and
* the stage can stall half-way, so the latch keeps its previous state.
*
* Sizes. First inverter 1.75 / 3.5 um, second 4 / 8 um (it drives XM1's
* 4 um and sets dd's edge); input pair 4 um, tail 8 um, cross-coupled
* 2 um: faster regeneration moved the flip point earlier and narrowed the
* stalled zone. Precharge PMOS 0.5 um (the nodes are ~5 fF and have 4 ns).
* SR latch of two NAND2 (NMOS 1 um in series, PMOS 0.5 um).
*
* Figures (saff_tb_resolve, schematic, tt): d leading by 5, 2 and 1 ps
* gives q = 1 (right); d lagging by 1, 2 and 5 ps also gives q = 1 one ns
* after the edge (wrong): the requirement of 1 ps either way is NOT met.
* Lagging by 5 ps, the stage stalls and qb rises only 1.86 ns after the
* edge (right, but late); lagging by 1 ps q is still wrong 3.9 ns after the
* edge. Over a scan of -6 .. +6 ps every step reads q = 1, so no offset
* could be measured inside it. clk to q 206 ps (d leading 5 ps); 16 uW.
*
* Junction rule: one finger, as = ad = w*0.34u, ps = pd = 2*(w+0.34u);
* even finger counts put the drain on the shared middle strips.
* Estimated wire loads: 1 fF on oa, ob, q, qb; 0.5 fF on the internal
* nodes. Device count: 23 MOS.

.subckt rafin_saff clk d q qb vdd vss
* ---- input network: d1 = INV(d), dd = INV(d1) ----------------------------
XMi1n d1 d vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XMi1p d1 d vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMi2n dd d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMi2p dd d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* ---- StrongARM sense stage -----------------------------------------------
* tail, 8 um (four fingers)
XM0 s clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* input pair, 4 um each
XM1 xa dd s vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2 xb d1 s vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* cross-coupled inverters, 2 um
XM3 oa ob xa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 ob oa xb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 oa ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 ob oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge while clk is low
XM7 oa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 ob clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- SR latch: q = NAND(oa, qb), qb = NAND(ob, q) --------------------------
XM11 q oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 q oa nq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 nq qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 qb ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 qb ob nqb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 nqb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- estimated wire loads -------------------------------------------------
Cw_oa oa vss 1f
Cw_ob ob vss 1f
Cw_xa xa vss 0.5f
Cw_xb xb vss 0.5f
Cw_s s vss 0.5f
Cw_q q vss 1f
Cw_qb qb vss 1f
Cw_nq nq vss 0.3f
Cw_nqb nqb vss 0.3f
Cw_d1 d1 vss 0.5f
Cw_dd dd vss 0.5f
.ends rafin_saff
