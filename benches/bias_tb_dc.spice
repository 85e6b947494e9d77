bias_tb_dc: rafin_bias currents, vmid, start-up, power and noise at its users
* The bias block feeds its real loads: icp_ref into the pump rafin_cp
* itself (code 7, its down switch on and its up switch off, out held at
* 0.6 V: the sink then carries its 200 uA into out), ivco_ref into a copy
* of rafin_vco's tail mirror (XMd, 2 fingers of 2 um / 0.5 um, and XMt,
* 56 fingers, with the tail node held at 0.5 V, its operating point in
* the oscillator). Zero-volt sources in series measure the reference
* currents; vl1_v / vl2_v print the loads' gate voltages.
* Sequence (one transient):
*   0 .. 10 us   vdd ramps from 0 with en tied to it (start-up from a
*                slow supply ramp)
*   12 us        en falls (through 50 ohm, 50 ps edge): off-state current
*   14 us        en rises: start-up from en; startup_ns is the time from
*                en at vdd/2 to icp_ref within 1 % of its final value
*                (the output filter Rf Cf sets most of it)
*   22 .. 24 us  steady state: currents, vmid, power
* Noise (.noise at the steady operating point, before the transient):
* the pump's output current noise (the current in the source that holds
* out) and the VCO tail's current noise (the current in the source that
* holds the tail), each at 1 MHz, and the share of each that comes from
* the bias block's own devices.
* Figures: icp_ref_ua, ivco_ref_ua, vmid_v, startup_ns, ramp_icp_ua
* (icp_ref 1 .. 1.9 us after the slow ramp), off_ua (supply current
* with en = 0), power_uw (vdd times the bias block's supply current),
* vl1_v, vl2_v (load voltages), cp_noise_pa (pA/sqrt(Hz) at 1 MHz),
* cp_noise_bias_pct, tail_noise_pa, tail_noise_bias_pct.

* the dc values set the operating point of the noise analysis (vdd up,
* en high); the pwl waveforms drive the transient; vdd's ac value is
* the noise analysis's input (its input-referred figure is not used)
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Ven enx 0 dc {vdd} pwl(0 0 10u {vdd} 12u {vdd} 12.05u 0 14u 0 14.05u {vdd})
Ren enx en 50
Xdut en vmid icp_ref ivco_ref vdd 0 rafin_bias
Vmi1 icp_ref l1 0
Vmi2 ivco_ref l2 0
* load of icp_ref: the pump, on its own supply (so that the bias block's
* power is read alone), down switch on, up switch off, code 7
Vddc vddc 0 dc {vdd} pwl(0 0 10u {vdd})
Vup up 0 0
Vupb upb 0 dc {vdd} pwl(0 0 10u {vdd})
Vdn dn 0 dc {vdd} pwl(0 0 10u {vdd})
Vdnb dnb 0 0
Xcp up upb dn dnb out vddc vddc vddc 0 l1 vddc 0 rafin_cp
Vout outx 0 0.6
Rout out outx 1
* load of ivco_ref: a copy of rafin_vco's tail mirror, tail held at 0.5 V
XMl2 l2 l2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMt2 tail l2 0 0 sg13_lv_nmos w=112u l=0.5u ng=56 as=21.88p ad=21.28p ps=137.9u pd=133.3u
Vtail tailx 0 0.5
Rtail tail tailx 1
* the noise outputs: each held node's current as a voltage (1 V per A)
Hcp ncp 0 Vout 1
Htl ntl 0 Vtail 1
* vmid feeds only gates and the held filter: a 10 fF wire stands for it
Cvm vmid 0 10f

* trapezoidal integration, as every deck of the project: no numerical
* damping of the edges and of the loops' ringing; the Sparse solver,
* as KLU breaks .noise
.options method=trap sparse
.control
* ---- noise at 1 MHz (point 10 of 10 a decade from 100 kHz) ----
set sqrnoise
* every device of rafin_bias (MOS and rppd; keep this list equal to the
* block's netlist): their summed contributions are the bias's share
set biasdevs = ( xm1.nsg13_lv_nmos xm2.nsg13_lv_nmos xm3.nsg13_lv_pmos xm4.nsg13_lv_pmos xm5.nsg13_lv_pmos xm6.nsg13_lv_pmos xmsu1.nsg13_lv_nmos xmsu2.nsg13_lv_pmos xmsu3.nsg13_lv_nmos xmsu4.nsg13_lv_nmos xmip.nsg13_lv_pmos xmin.nsg13_lv_nmos xmen1.nsg13_lv_pmos xmen2.nsg13_lv_nmos xmen3.nsg13_lv_pmos xmvm.nsg13_lv_pmos xr1.nr1 xr2.nr1 xr3.nr1 xrf.nr1 )
* the pump's output: the spectra are in plot noise1 (noise2 holds the
* integrated noise)
noise v(ncp) Vdd dec 10 100k 10meg 1
setplot noise1
let tot = onoise_spectrum[10]
let nb = 0
foreach dv $biasdevs
  let vv = onoise_n.xdut.$dv
  let nb = nb + vv[10]
end
let cp_noise_pa = sqrt(tot)*1e12
let cp_noise_bias_pct = 100*nb/tot
echo cp_noise_pa = $&cp_noise_pa
echo cp_noise_bias_pct = $&cp_noise_bias_pct
* the tail's current: plot noise3
noise v(ntl) Vdd dec 10 100k 10meg 1
setplot noise3
let tot = onoise_spectrum[10]
let nb = 0
foreach dv $biasdevs
  let vv = onoise_n.xdut.$dv
  let nb = nb + vv[10]
end
let tail_noise_pa = sqrt(tot)*1e12
let tail_noise_bias_pct = 100*nb/tot
echo tail_noise_pa = $&tail_noise_pa
echo tail_noise_bias_pct = $&tail_noise_bias_pct
* ---- transient ----
* 1 ns steps resolve the start-up (tens of ns to microseconds) over the
* 24 us run
tran 0.2n 24u 0 1n
let isup = -i(Vdd)
let pwr = v(vdd)*isup
meas tran m_icp avg i(Vmi1) from=22u to=24u
meas tran m_ivco avg i(Vmi2) from=22u to=24u
meas tran m_vmid avg v(vmid) from=22u to=24u
meas tran m_pwr avg pwr from=22u to=24u
meas tran m_ramp avg i(Vmi1) from=11u to=11.9u
meas tran m_off avg isup from=13.5u to=13.9u
meas tran m_vl1 avg v(l1) from=22u to=24u
meas tran m_vl2 avg v(l2) from=22u to=24u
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
let power_uw = m_pwr*1e6
let off_ua = m_off*1e6
let vl1_v = m_vl1
let vl2_v = m_vl2
echo icp_ref_ua = $&icp_ref_ua
echo ivco_ref_ua = $&ivco_ref_ua
echo vmid_v = $&vmid_v
echo startup_ns = $&startup_ns
echo ramp_icp_ua = $&ramp_icp_ua
echo off_ua = $&off_ua
echo power_uw = $&power_uw
echo vl1_v = $&vl1_v
echo vl2_v = $&vl2_v
.endc
.end
