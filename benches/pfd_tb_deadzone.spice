pfd_tb_deadzone: rafin_pfd driving the pump, charge per cycle versus phase offset
* ref and fb come from pulse sources through 50 ohm with 30 ps edges at
* 125 MHz; fb is delayed by toff after ref (toff > 0: fb lags, ref
* leads, up is the longer pulse). The PFD drives the real pump
* (rafin_cp at code 7, 200 uA, fed by rafin_bias) whose output is held
* at 0.6 V by a voltage source; the pump's net charge per cycle is the
* integral of that source's current over the last of six cycles.
* Runs: toff = 0, +5, -5, +50, -50 ps.
* Figures: min_pulse_ps (the shorter of the up and dn widths at vdd/2, zero offset),
* up_delay_ps / dn_delay_ps (ref / fb rising at vdd/2 to up / dn rising
* at vdd/2), upb_skew_ps / dnb_skew_ps (upb falling minus up rising),
* charge_offset_fc (net charge at zero offset), charge_per_ps_fc (slope
* of the net charge over -5 .. +5 ps), gain_lin_pct (the slope over
* -50 .. +50 ps against that over -5 .. +5 ps, minus 100 %), and the
* slope an ideal 200 uA pump would give, 0.2 fC/ps, for comparison;
* pfd_power_uw, cp_power_uw, bias_power_uw: each block's mean supply
* power over the last cycle at zero offset (bias: with its loads'
* currents, which it sources).

.param toff=0
* separate supplies measure each block's power; each feeds its block
* through 1 ohm of supply wiring (an ideal source straight on a block's
* vdd stopped the run at the fast corner with "timestep too small" on
* that source's branch; 1 ohm drops < 0.5 mV at the blocks' mean current)
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Vddp vddps 0 {vdd}
Rddp vddps vddp 1
Vddc vddcs 0 {vdd}
Rddc vddcs vddc 1
Vrefs refs 0 pulse(0 {vdd} 1n 30p 30p 3.97n 8n)
Vfbs fbs 0 pulse(0 {vdd} {1n+toff} 30p 30p 3.97n 8n)
Rref refs ref 50
Rfb fbs fb 50
Xpfd ref fb up upb dn dnb vddp 0 rafin_pfd
Xcp up upb dn dnb out ic0 ic1 ic2 ic3 icp_ref vddc 0 rafin_cp
Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias
* the VCO's tail input diode loads ivco_ref
XMlv ivco_ref ivco_ref 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
Cvm vmid 0 10f
* code 7: icp0..icp2 high, icp3 low
Vc0 ic0 0 {vdd}
Vc1 ic1 0 {vdd}
Vc2 ic2 0 {vdd}
Vc3 ic3 0 0
* 1 ohm between the held output and its source: without it ngspice
* stops with "timestep too small" on the source branch at coincident
* edges; it moves out by less than 0.4 mV at 400 uA.
Vout outx 0 0.6
Rout out outx 1

* trapezoidal integration, as every deck of the project: no numerical
* damping of the edges and of the loops' ringing
.options method=trap
.control
* 2 ps steps: more than 15 per 30 ps edge, 4000 per reference cycle
* results live in vectors of the const plot, which outlast each run's plot
let q = vector(5)
let tm = vector(9)
let k = 0
foreach toffv 0 5e-12 -5e-12 50e-12 -50e-12
  alterparam toff = $toffv
  reset
  tran 2p 49n 0 2p
  let iq = i(Vout)
  meas tran vddv find v(vdd) at=1n
  let vh = vddv/2
  meas tran qc integ iq from=41n to=49n
  let q[k] = qc*1e15
  if k = 0
    meas tran tr1 when v(ref)=$&vh rise=6
    meas tran tu1 when v(up)=$&vh rise=6
    meas tran tu2 when v(up)=$&vh fall=6
    meas tran tf1 when v(fb)=$&vh rise=6
    meas tran td1 when v(dn)=$&vh rise=6
    meas tran td2 when v(dn)=$&vh fall=6
    meas tran tub when v(upb)=$&vh fall=6
    meas tran tdb when v(dnb)=$&vh fall=6
    let tm[0] = (tu2-tu1)*1e12
    let tm[1] = (td2-td1)*1e12
    let tm[2] = (tu1-tr1)*1e12
    let tm[3] = (td1-tf1)*1e12
    let tm[4] = (tub-tu1)*1e12
    let tm[5] = (tdb-td1)*1e12
    let ppfd = -i(Vddp)*v(vddps)
    let pcp = -i(Vddc)*v(vddcs)
    let pb = -i(Vdd)*v(vdds)
    meas tran m_ppfd avg ppfd from=41n to=49n
    meas tran m_pcp avg pcp from=41n to=49n
    meas tran m_pb avg pb from=41n to=49n
    let tm[6] = m_ppfd*1e6
    let tm[7] = m_pcp*1e6
    let tm[8] = m_pb*1e6
  end
  let k = k + 1
end
let wup = tm[0]
let wdn = tm[1]
let up_delay_ps = tm[2]
let dn_delay_ps = tm[3]
let upb_skew_ps = tm[4]
let dnb_skew_ps = tm[5]
let pfd_power_uw = tm[6]
let cp_power_uw = tm[7]
let bias_power_uw = tm[8]
let min_pulse_ps = wup
if wdn < wup
  let min_pulse_ps = wdn
end
let charge_offset_fc = q[0]
let charge_per_ps_fc = (q[1]-q[2])/10
let slope50 = (q[3]-q[4])/100
let gain_lin_pct = 100*(slope50/charge_per_ps_fc - 1)
let q_p5_fc = q[1]
let q_m5_fc = q[2]
let q_p50_fc = q[3]
let q_m50_fc = q[4]
echo up_width_ps = $&wup
echo dn_width_ps = $&wdn
echo min_pulse_ps = $&min_pulse_ps
echo up_delay_ps = $&up_delay_ps
echo dn_delay_ps = $&dn_delay_ps
echo upb_skew_ps = $&upb_skew_ps
echo dnb_skew_ps = $&dnb_skew_ps
echo charge_offset_fc = $&charge_offset_fc
echo q_p5_fc = $&q_p5_fc
echo q_m5_fc = $&q_m5_fc
echo q_p50_fc = $&q_p50_fc
echo q_m50_fc = $&q_m50_fc
echo charge_per_ps_fc = $&charge_per_ps_fc
echo gain_lin_pct = $&gain_lin_pct
echo pfd_power_uw = $&pfd_power_uw
echo cp_power_uw = $&cp_power_uw
echo bias_power_uw = $&bias_power_uw
.endc
.end
