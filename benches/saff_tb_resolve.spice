saff_tb_resolve: rafin_saff deciding which of d and clk comes first
* clk and d come from sources through 50 ohm with 40 ps edges (0 to vdd).
* toff is d's edge minus clk's edge (both at the sources, which have the
* same edges and the same 50 ohm, so it is also the difference of their
* vdd/2 crossings at the flop's pins): toff < 0 is d leading (q = 1
* expected), toff > 0 d lagging (q = 0).
* Each run has two clock edges, at 1 ns and 9 ns (8 ns apart, the
* reference period). The first decides the opposite of what the second
* should (d 100 ps early or late), so q must change at the second edge and
* no run can pass on a state left over. q and qb carry 5 fF each (the
* logic's input and its wire).
* Runs: toff = -5, -2, -1, +1, +2, +5 ps, then a scan from -6 to +6 ps in
* 0.5 ps steps.
* Figures: q_lead5 q_lead2 q_lead1 q_lag1 q_lag2 q_lag5 (q 1 ns after the
* second edge, 1 = high), q4_lead1 / q4_lag1 (q 3.9 ns after it, when the
* logic reads it), resolves_1ps (1 when +-1 ps both come out right),
* first_q0_ps / last_q1_ps (the earliest toff of the scan giving q = 0,
* the latest giving q = 1), offset_ps (their middle: where q flips; 0
* would be a flop that flips exactly when both edges cross vdd/2
* together; meaningful only with offset_found = 1, when the scan holds
* both a 1 and a 0), wrong_in_scan (scan steps on the wrong side of 0), clk_q_ps (clk at
* vdd/2 to q at vdd/2 at toff = -5 ps, q rising) and clk_qb_ps (toff =
* +5 ps, qb rising), saff_power_uw (mean supply power over the second
* cycle, divider included).

.param toff=-5p
.param tfirst={toff < 0 ? 100p : -100p}
* supply through 1 ohm of wiring (< 0.1 mV at the flop's current)
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Vclk clks 0 pulse(0 {vdd} 1n 40p 40p 3.96n 8n)
Rclk clks clk 50
Vd ds 0 pwl(0 0 {1n+tfirst} 0 {1n+tfirst+40p} {vdd} 5n {vdd} 5.04n 0
+ {9n+toff} 0 {9n+toff+40p} {vdd} 13n {vdd})
Rd ds d 50
Xs clk d q qb vdd 0 rafin_saff
Cq q 0 5f
Cqb qb 0 5f

* trapezoidal integration as in every deck of the project
.options method=trap
.control
* every result lives in vectors made before the first run (the const
* plot), which outlast each run's own plot
* r: q after the second edge at -5 -2 -1 +1 +2 +5 ps (0..5), q 3.9 ns after
* it at -1 and +1 ps (6, 7), clk-to-q and clk-to-qb (8, 9), power (10),
* vdd (11)
let r = vector(12)
let k = 0
let tv = -6e-12
let last1 = -99
let first0 = 99
let nwrong = 0
* largest step 0.5 ps: a 0.5 ps step of toff moves d by ~15 mV at the
* clock's edge, and the step must not hide it
foreach tvv -5e-12 -2e-12 -1e-12 1e-12 2e-12 5e-12
  alterparam toff = $tvv
  reset
  tran 0.5p 13n 0 0.5p
  meas tran vddv find v(vdd) at=0.9n
  let r[11] = vddv
  let vh = vddv/2
  meas tran qa find v(q) at=10n
  meas tran qr find v(q) at=12.9n
  let r[k] = qa/vddv
  if k = 2
    let r[6] = qr/vddv
  end
  if k = 3
    let r[7] = qr/vddv
  end
  if k = 0
    meas tran tck when v(clk)=$&vh rise=2
    meas tran tq when v(q)=$&vh rise=1 td=8.5n
    let r[8] = (tq-tck)*1e12
    let pw = -i(Vdd)*v(vdds)
    meas tran pavg avg pw from=9n to=13n
    let r[10] = pavg*1e6
  end
  if k = 5
    meas tran tck2 when v(clk)=$&vh rise=2
    meas tran tqb when v(qb)=$&vh rise=1 td=8.5n
    let r[9] = (tqb-tck2)*1e12
  end
  let k = k + 1
end
* scan -6 .. +6 ps in 0.5 ps steps: the flip point, and how many steps
* come out on the wrong side of zero
while tv < 6.01e-12
  alterparam toff = $&tv
  reset
  tran 0.5p 11n 0 0.5p
  meas tran qs find v(q) at=10n
  if qs > r[11]/2
    let last1 = tv*1e12
    if tv > 0.01e-12
      let nwrong = nwrong + 1
    end
  else
    if first0 = 99
      let first0 = tv*1e12
    end
    if tv < -0.01e-12
      let nwrong = nwrong + 1
    end
  end
  let tv = tv + 0.5e-12
end
let q_lead5 = r[0]
let q_lead2 = r[1]
let q_lead1 = r[2]
let q_lag1 = r[3]
let q_lag2 = r[4]
let q_lag5 = r[5]
let q4_lead1 = r[6]
let q4_lag1 = r[7]
let clk_q_ps = r[8]
let clk_qb_ps = r[9]
let saff_power_uw = r[10]
let resolves_1ps = 0
if q_lead1 > 0.9
  if q_lag1 < 0.1
    let resolves_1ps = 1
  end
end
* the flip point is found when the scan holds both a 1 and a 0
let offset_found = 1
if first0 = 99
  let offset_found = 0
end
if last1 = -99
  let offset_found = 0
end
let offset_ps = (last1 + first0)/2
echo q_lead5 = $&q_lead5
echo q_lead2 = $&q_lead2
echo q_lead1 = $&q_lead1
echo q_lag1 = $&q_lag1
echo q_lag2 = $&q_lag2
echo q_lag5 = $&q_lag5
echo q4_lead1 = $&q4_lead1
echo q4_lag1 = $&q4_lag1
echo resolves_1ps = $&resolves_1ps
echo first_q0_ps = $&first0
echo last_q1_ps = $&last1
echo offset_found = $&offset_found
echo offset_ps = $&offset_ps
echo wrong_in_scan = $&nwrong
echo clk_q_ps = $&clk_q_ps
echo clk_qb_ps = $&clk_qb_ps
echo saff_power_uw = $&saff_power_uw
.endc
.end
