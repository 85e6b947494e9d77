bias_tb_dc: rafin_bias currents, vmid, start-up and power
* The bias block feeds its real loads: icp_ref into a diode-connected
* NMOS equal to the pump's input diode (2 fingers of 1 um / 2 um),
* ivco_ref into a diode-connected NMOS standing for the VCO's tail input
* (10 fingers of 2 um / 1 um). Zero-volt sources in series measure the
* currents; the loads sit at their own Vgs (~0.48 V and ~0.36 V at tt),
* and vl1_v / vl2_v print it.
* Sequence (one transient):
*   0 .. 10 us   vdd ramps from 0 with en tied to it (start-up from a
*                slow supply ramp)
*   12 us        en falls (through 50 ohm, 50 ps edge): off-state current
*   14 us        en rises: start-up from en; startup_ns is the time from
*                en at vdd/2 to icp_ref's first rise to 99 % of its final
*                value; settle_pct_100ns, _200ns, _500ns: icp_ref's mean
*                over 10 ns at 100, 200 and 500 ns after en at vdd/2
*                against its final value (%: the pump reference's
*                bandgap overshoots after its start-up kick, which the
*                first crossing does not show; the 10 ns mean also
*                removes the trapezoidal rule's point-to-point
*                alternation of the diode's capacitive current, up to
*                +-1.4 % of i(Vmi1) at ss with 1 ns steps while the
*                node voltages hold to 2 uV)
*   16 .. 18 us  steady state: currents, vmid, power
* Figures: icp_ref_ua, ivco_ref_ua, vmid_v, startup_ns, settle_pct_100ns,
* settle_pct_200ns, settle_pct_500ns, ramp_icp_ua
* (icp_ref at the end of the slow ramp), off_ua (supply current with
* en = 0), power_uw (vdd times the supply current, loads' share included),
* vl1_v, vl2_v (load voltages).

Vdd vdd 0 pwl(0 0 10u {vdd})
Ven enx 0 pwl(0 0 10u {vdd} 12u {vdd} 12.05u 0 14u 0 14.05u {vdd})
Ren enx en 50
Xdut en vmid icp_ref ivco_ref vdd 0 rafin_bias
Vmi1 icp_ref l1 0
Vmi2 ivco_ref l2 0
* load of icp_ref: the pump's input diode (rafin_cp Mref)
XMl1 l1 l1 0 0 sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* load of ivco_ref: a diode-connected NMOS like the VCO's tail input
XMl2 l2 l2 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
* vmid feeds only gates and the held filter: a 10 fF wire stands for it
Cvm vmid 0 10f

* trapezoidal integration, as every deck of the project: no numerical
* damping of the edges and of the loops' ringing
.options method=trap
.control
* 1 ns steps resolve the start-up (tens of ns) over the 18 us run
tran 0.2n 18u 0 1n
let isup = -i(Vdd)
let pwr = v(vdd)*isup
meas tran m_icp avg i(Vmi1) from=17u to=18u
meas tran m_ivco avg i(Vmi2) from=17u to=18u
meas tran m_vmid avg v(vmid) from=17u to=18u
meas tran m_pwr avg pwr from=17u to=18u
meas tran m_ramp avg i(Vmi1) from=11u to=11.9u
meas tran m_off avg isup from=13.5u to=13.9u
meas tran m_vl1 avg v(l1) from=17u to=18u
meas tran m_vl2 avg v(l2) from=17u to=18u
meas tran m_vdd find v(vdd) at=17u
let vh = m_vdd/2
meas tran ten when v(en)=$&vh rise=1 from=13.9u
let ilo = 0.99*m_icp
meas tran ton when i(Vmi1)=$&ilo rise=1 from=13.9u
let icp_ref_ua = m_icp*1e6
let ivco_ref_ua = m_ivco*1e6
let vmid_v = m_vmid
let ramp_icp_ua = m_ramp*1e6
let startup_ns = (ton-ten)*1e9
let ts1a = ten + 95e-9
let ts1b = ten + 105e-9
let ts2a = ten + 195e-9
let ts2b = ten + 205e-9
let ts5a = ten + 495e-9
let ts5b = ten + 505e-9
meas tran m_s1 avg i(Vmi1) from=$&ts1a to=$&ts1b
meas tran m_s2 avg i(Vmi1) from=$&ts2a to=$&ts2b
meas tran m_s5 avg i(Vmi1) from=$&ts5a to=$&ts5b
let settle_pct_100ns = 100*(m_s1/m_icp - 1)
let settle_pct_200ns = 100*(m_s2/m_icp - 1)
let settle_pct_500ns = 100*(m_s5/m_icp - 1)
let power_uw = m_pwr*1e6
let off_ua = m_off*1e6
let vl1_v = m_vl1
let vl2_v = m_vl2
echo icp_ref_ua = $&icp_ref_ua
echo ivco_ref_ua = $&ivco_ref_ua
echo vmid_v = $&vmid_v
echo startup_ns = $&startup_ns
echo settle_pct_100ns = $&settle_pct_100ns
echo settle_pct_200ns = $&settle_pct_200ns
echo settle_pct_500ns = $&settle_pct_500ns
echo ramp_icp_ua = $&ramp_icp_ua
echo off_ua = $&off_ua
echo power_uw = $&power_uw
echo vl1_v = $&vl1_v
echo vl2_v = $&vl2_v
.endc
.end
