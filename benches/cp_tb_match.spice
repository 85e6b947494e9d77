cp_tb_match: rafin_cp up and down currents and their match over the control window
* The pump (fed by the real rafin_bias) has its output held by a voltage
* source at vo. Its switch inputs come from pulse sources through 50 ohm
* with 30 ps edges. Each run starts from the idle operating point (up =
* dn = 0, where the pump's amplifier has balanced the source against
* the sink at vo) and applies one 1 ns pulse at 5 ns:
*   up only   -> Iup, the mean current into out over 0.6 .. 0.95 ns of
*                the pulse (after the switch edges and the switch nodes
*                have settled, which takes longest at code 0);
*   dn only   -> Idn, the same on the sink side;
*   both      -> Iup - Idn directly: the net current while both switches
*                conduct, as at every locked cycle. mismatch_pct is
*                100 * |net| / Icp with Icp = (Iup + Idn)/2.
* A one-sided pulse takes its current away from the dummy node, whose
* drift reaches the source's gate within the pulse: Iup from an up-only
* pulse reads a few % high by 0.6 .. 0.95 ns into it (the sink has no
* such path, so Idn is clean). The both-on net current carries no such
* error, and it is the figure that sets the locked loop's charge
* offset; mismatch_pct_* use it, mismatch_1s_pct_max shows the one-sided
* reading for comparison.
* Figures (tt unless run at another corner):
*   icp_ua, iup_ua, idn_ua       code 7, vo = 0.6 V
*   mismatch_pct_mid             code 7, vo = 0.6 V
*   mismatch_pct_max             worst over vo = 0.3 .. 0.9 V (7 points)
*   mismatch_1s_pct_max          worst |Iup - Idn| / Icp from the
*                                one-sided pulses over the same points
*   icp_lo_ua, icp_hi_ua         Icp at vo = 0.3 and 0.9 V, code 7
*   window_lo_v, window_hi_v     lowest and highest vo (0.05 V steps,
*                                0.15 .. 1.05 V) from which the both-on
*                                mismatch stays within 2 % toward 0.6 V
*   icp0_ua, icp15_ua            Icp at codes 0 and 15, vo = 0.6 V
*   mis0_pct_max, mis15_pct_max  worst both-on mismatch at codes 0, 15
*                                over vo = 0.3, 0.6, 0.9 V

.param vo=0.6 tup=1 tdn=1 b0=1 b1=1 b2=1 b3=0
Vdd vdd 0 {vdd}
Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias
* the VCO's tail input diode loads ivco_ref
XMlv ivco_ref ivco_ref 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
Cvm vmid 0 10f
Vups upx 0 pulse(0 {vdd} {tup} 30p 30p 0.97n 1)
Vupbs upbx 0 pulse({vdd} 0 {tup} 30p 30p 0.97n 1)
Vdns dnx 0 pulse(0 {vdd} {tdn} 30p 30p 0.97n 1)
Vdnbs dnbx 0 pulse({vdd} 0 {tdn} 30p 30p 0.97n 1)
Rup upx up 50
Rupb upbx upb 50
Rdn dnx dn 50
Rdnb dnbx dnb 50
Vc0 ic0 0 {b0*vdd}
Vc1 ic1 0 {b1*vdd}
Vc2 ic2 0 {b2*vdd}
Vc3 ic3 0 {b3*vdd}
Xcp up upb dn dnb out ic0 ic1 ic2 ic3 icp_ref vdd 0 rafin_cp
* 1 ohm between the held output and its source: without it ngspice
* stops with "timestep too small" on the source branch at coincident
* edges; it moves out by less than 0.4 mV at 400 uA.
Vout outx 0 {vo}
Rout out outx 1

* trapezoidal integration, as every deck of the project: no numerical
* damping of the edges and of the loops' ringing
.options method=trap
.control
* 5 ps steps: 6 per 30 ps edge and 200 per 1 ns pulse (a current
* average, no frequency figure)
let r = vector(64)
let nv = 7
let vlist = vector(7)
let vlist[0] = 0.3
let vlist[1] = 0.4
let vlist[2] = 0.5
let vlist[3] = 0.6
let vlist[4] = 0.7
let vlist[5] = 0.8
let vlist[6] = 0.9
let m7 = vector(7)
let m1s = vector(7)
let icps = vector(7)
* every scalar the loops update is made here, in the const plot, so that
* it outlives the plot of each run
let k = 0
let vnow = 0
let icpk = 0
let icpmid = 0
let wlo = 0
let whi = 0
let vv = 0
let go = 0
let c = 0
let icpc = 0
let mworst = 0
let mm = 0
let cres = vector(4)
* ---- code 7 over the window: up only, dn only, both ----
while k < 7
  let vnow = vlist[k]
  alterparam vo = $&vnow
  alterparam tup = 5n
  alterparam tdn = 1
  reset
  tran 5p 6.1n 4.5n 5p
  meas tran iu avg i(Vout) from=5.6n to=5.95n
  let r[0] = iu
  alterparam tup = 1
  alterparam tdn = 5n
  reset
  tran 5p 6.1n 4.5n 5p
  meas tran id avg i(Vout) from=5.6n to=5.95n
  let r[1] = -id
  alterparam tup = 5n
  reset
  tran 5p 6.1n 4.5n 5p
  meas tran inet avg i(Vout) from=5.6n to=5.95n
  let icpk = (r[0]+r[1])/2
  let icps[k] = icpk
  let m7[k] = 100*abs(inet)/icpk
  let m1s[k] = 100*abs(r[0]-r[1])/icpk
  if k = 3
    let r[2] = r[0]
    let r[3] = r[1]
  end
  let k = k + 1
end
let iup_ua = r[2]*1e6
let idn_ua = r[3]*1e6
let icp_ua = icps[3]*1e6
let icp_lo_ua = icps[0]*1e6
let icp_hi_ua = icps[6]*1e6
let mismatch_pct_mid = m7[3]
let mismatch_pct_max = vecmax(m7)
let mismatch_1s_pct_max = vecmax(m1s)
echo icp_ua = $&icp_ua
echo iup_ua = $&iup_ua
echo idn_ua = $&idn_ua
echo icp_lo_ua = $&icp_lo_ua
echo icp_hi_ua = $&icp_hi_ua
echo mismatch_pct_mid = $&mismatch_pct_mid
echo mismatch_pct_max = $&mismatch_pct_max
echo mismatch_1s_pct_max = $&mismatch_1s_pct_max
* ---- window: both-on mismatch from 0.55 V downward and 0.65 V upward ----
let icpmid = icps[3]
let wlo = 0.6
let vv = 0.55
let go = 1
while go = 1
  alterparam vo = $&vv
  alterparam tup = 5n
  alterparam tdn = 5n
  reset
  tran 5p 6.1n 4.5n 5p
  meas tran inet avg i(Vout) from=5.6n to=5.95n
  if 100*abs(inet)/icpmid > 2
    let go = 0
  else
    let wlo = vv
    let vv = vv - 0.05
    if vv < 0.14
      let go = 0
    end
  end
end
let whi = 0.6
let vv = 0.65
let go = 1
while go = 1
  alterparam vo = $&vv
  reset
  tran 5p 6.1n 4.5n 5p
  meas tran inet avg i(Vout) from=5.6n to=5.95n
  if 100*abs(inet)/icpmid > 2
    let go = 0
  else
    let whi = vv
    let vv = vv + 0.05
    if vv > 1.06
      let go = 0
    end
  end
end
let window_lo_v = wlo
let window_hi_v = whi
echo window_lo_v = $&window_lo_v
echo window_hi_v = $&window_hi_v
* ---- codes 0 and 15 ----
foreach code 0 15
  if c = 0
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
    alterparam b3 = 0
  else
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam b3 = 1
  end
  alterparam vo = 0.6
  alterparam tup = 5n
  alterparam tdn = 1
  reset
  tran 5p 6.1n 4.5n 5p
  meas tran iu avg i(Vout) from=5.6n to=5.95n
  let r[0] = iu
  alterparam tup = 1
  alterparam tdn = 5n
  reset
  tran 5p 6.1n 4.5n 5p
  meas tran id avg i(Vout) from=5.6n to=5.95n
  let icpc = (r[0]-id)/2
  let cres[2*c] = icpc
  let mworst = 0
  foreach vvv 0.3 0.6 0.9
    alterparam vo = $vvv
    alterparam tup = 5n
    alterparam tdn = 5n
    reset
    tran 5p 6.1n 4.5n 5p
    meas tran inet avg i(Vout) from=5.6n to=5.95n
    let mm = 100*abs(inet)/icpc
    if mm > mworst
      let mworst = mm
    end
  end
  let cres[2*c+1] = mworst
  let c = c + 1
end
let icp0_ua = cres[0]*1e6
let mis0_pct_max = cres[1]
let icp15_ua = cres[2]*1e6
let mis15_pct_max = cres[3]
echo icp0_ua = $&icp0_ua
echo icp15_ua = $&icp15_ua
echo mis0_pct_max = $&mis0_pct_max
echo mis15_pct_max = $&mis15_pct_max
.endc
.end
