* rafin_pll: every analog block of Rafin wired, with the logic's ports.
*
* The level above the leaf blocks (not a cell of its own): the benches that
* need the whole synthesizer include it. The logic (rafin_core, SystemVerilog)
* is outside this subcircuit; its outputs arrive here as logic levels and its
* inputs (clk_div, sign) leave from here.
*
*   ref --> rafin_pfd --up,dn--> rafin_cp --cp--> rafin_lf --vctrl--> rafin_vco --outp,outn--> rafin_obuf --> lo_p, lo_n
*   rafin_vco --> rafin_divbuf --divclk--> rafin_mmd (16 + p) --clk_div--> rafin_dtc (dtc[7:0], range dtc_r[3:0]) --fb--> rafin_pfd, rafin_saff
*   rafin_saff: clk = ref, d = fb, q = sign (1 when the feedback edge leads),
*     its offset trim's 11 nets sa0..sa4 sax sb0..sb4, decoded and registered
*     in the logic (rafin_trim) from the trim code saff_trim
*   rafin_bias: icp_ref to the pump, ivco_ref to the VCO tail, vmid to the filter's hold
*
* Ports: ref; logic inputs band0..3 icp0..3 p0..p3 dtc0..dtc7 dtcr0..dtcr3 (the
* DTC's range code r0..r3, the logic's dtc_r) sa0..sa4 sax
* sb0..sb4 (the sign flop's trim nets, the logic's decode of its offset-binary
* code: every net high at code 32, balanced; see rafin_saff) hold bias_en;
* outputs lo_p lo_n (the LO, loaded by the transceiver), clk_div and sign (to
* the logic); probes vctrl, fb, outp, outn (for the benches: the control
* voltage, the feedback edge, and the tank, where a bench starts the
* oscillation, as device noise would, since a transient has none); vdd vss.
*
* Estimated wire loads on the nets between blocks (plain C, "estimated wire
* load"): the reference runs across the block to the PFD and the flop (about
* 150 um of Metal2 at 0.1 fF/um, 15 fF); the divider output and the feedback
* run about 50 um each (5 fF); the pump output and the control voltage about
* 40 um (4 fF); up/dn and their complements are short (20 um, 2 fF); the
* divider buffer's clock sits beside the first cell (2 fF); the bias lines
* about 100 um (10 fF) but carry DC.
.subckt rafin_pll ref band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ p0 p1 p2 p3 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtcr0 dtcr1 dtcr2 dtcr3 sa0 sa1 sa2 sa3 sa4 sax sb0 sb1 sb2 sb3 sb4 hold bias_en
+ lo_p lo_n clk_div sign vctrl fb outp outn vdd vss
xbias   bias_en vmid icp_ref ivco_ref vdd vss rafin_bias
xpfd    ref fb up upb dn dnb vdd vss rafin_pfd
xcp     up upb dn dnb cp icp0 icp1 icp2 icp3 icp_ref vdd vss rafin_cp
xlf     cp vctrl hold vmid vss rafin_lf
xvco    vctrl band0 band1 band2 band3 outp outn ivco_ref vdd vss rafin_vco
xobuf   outp outn lo_p lo_n vdd vss rafin_obuf
xdivbuf outp outn divclk vdd vss rafin_divbuf
xmmd    divclk p0 p1 p2 p3 clk_div vdd vss rafin_mmd
xdtc    clk_div fb dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtcr0 dtcr1 dtcr2 dtcr3 vdd vss rafin_dtc
xsaff   ref fb sa0 sa1 sa2 sa3 sa4 sax sb0 sb1 sb2 sb3 sb4 sign signb vdd vss rafin_saff
* estimated wire loads
cw_ref     ref     vss 15f
cw_fb      fb      vss 5f
cw_clkdiv  clk_div vss 5f
cw_cp      cp      vss 4f
cw_vctrl   vctrl   vss 4f
cw_up      up      vss 2f
cw_upb     upb     vss 2f
cw_dn      dn      vss 2f
cw_dnb     dnb     vss 2f
cw_divclk  divclk  vss 2f
cw_icpref  icp_ref vss 10f
cw_ivcoref ivco_ref vss 10f
cw_vmid    vmid    vss 10f
cw_signb   signb   vss 1f
.ends rafin_pll
