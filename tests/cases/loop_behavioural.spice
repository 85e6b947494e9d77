* loop_behavioural: Rafin's loop closed with behavioural stand-ins around the
* real logic (rtl/rafin_accum.sv, rtl/rafin_lms.sv, rtl/rafin_cosim.sv) run
* by Icarus through d_cosim. Scratch that settles the loop's design before
* the transistor blocks: the pipeline alignment, the DTC gain and code
* scaling, the ratio sequence and the filter. Typical corner only, nothing
* from the kit; B-sources and XSPICE parts stand in for the analog blocks
* here and nowhere else.
*
* Run from a folder that holds loop_behavioural.vvp, the scratch top
* tests/cases/loop_behavioural_top.sv compiled with the logic (the runner
* tests/cases/loop_behavioural.py builds one a case and runs this deck).
*
* Stand-ins:
*  reference  125 MHz pulse, 30 ps edges, first rising edge `tref0`
*  PFD        two XSPICE d_dff (data 1, clocked by ref and fb) reset by their
*             AND through a 100 ps delay (no dead zone); bridges at vdd/2
*  pump       B-source current icp * (up - dn), 200 uA, from 20 ps ramps
*  filter     R1 = 8k in series with C1 = 75p, and C2 = 3.6p, from cp to
*             ground; R3 = 15k from cp to vctrl; C3 = 0.8p on vctrl (plain R, C)
*  VCO        integrated phase: d(dphi)/dt = kvco * (vctrl - v0), so the
*             phase in cycles is phi = f0 * time + dphi, f0 = 3.5875 GHz at
*             v0 = 0.6 V, kvco = 150 MHz/V; square output vco = a tanh of
*             sin(2 pi phi), rising where phi is a whole number
*  divider    a counter of VCO cycles: its rising edge is where phi reaches
*             the count thr (tanh edge of 30 ps, exact in time); the count is
*             reloaded 2 ns later by thr += 16 + p (loop_behavioural_top.sv),
*             so a p written at tick k sets the interval from edge k+1 to k+2
*  DTC        the divider's edge delayed by code * 1.75 ps: the same tanh
*             edge at phase thr + f * code * lsb, f the VCO's frequency then
*  sampler    an XSPICE d_dff clocked by ref with d = fb: sign = 1 when the
*             feedback edge led
*
* Loop numbers: Icp * Kvco = 200 uA * 150 MHz/V with the filter above give
* 2.0 MHz of bandwidth and 58 degrees of margin at N = 28.7.
*
* Figures (name = number): phase_error_ps, the largest |t_fb - t_ref| over
* the last 1 us (rising edges at vdd/2, interpolated); phase_error_pp_ps,
* its peak-to-peak; freq_error_ppm, the mean VCO frequency over the last
* 1 us against 28.7 x 125 MHz; lock_time_ns, the last reference edge with
* |t_fb - t_ref| above 5 ps (0: none); phase_error_start_ps,
* the error at the first reference edge after the divider's start-up; the
* LMS's gain is printed by the logic ("lms ... gain_codes = ").

.param vdd=1.2
.param f0=3.5875e9 kvco=150e6 v0=0.6
.param icp=200u lsb=1.75p
* tanh edge width of the divider and DTC, in VCO cycles: 10-90 % in
* 2.2 * 0.05 cycles = 31 ps
.param wedge=0.05
* the reference is 150 ps ahead of the ideal DTC-corrected feedback
* (27.3 + 28.7 j VCO cycles, 7.6098 ns + j * 8 ns); tref0 is the pulse's
* start, its crossing of vdd/2 is 15 ps later
.param tref0={27.3/f0 - 150p - 15p}

* ---- reference -------------------------------------------------------------
vref ref 0 pulse(0 {vdd} {tref0} 30p 30p {4n-30p} 8n)

* ---- reset of the logic: released at 1 ns ---------------------------------
vrst rst 0 pwl(0 0 1n 0 1.03n {vdd})

* ---- analog to digital bridges at vdd/2 (1 ps delay, equal thresholds so
* that no edge passes through x) -------------------------------------------
abr_in [ref fb div rst] [ref_d fb_d div_d rst_d] adc_h
.model adc_h adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* ---- PFD: two flops reset by their AND after 100 ps ---------------------------
apu one pullm
.model pullm d_pullup
apd zero pulldm
.model pulldm d_pulldown
* every XSPICE delay is 1 ps (the least a model takes; the 1 ns defaults
* would move the edges), except the reset path's 100 ps
aup one ref_d zero rst_pfd up upb dff_h
adn one fb_d zero rst_pfd dn dnb dff_h
arst [up dn] rst_pfd and_h
.model dff_h d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model and_h d_and rise_delay=100e-12 fall_delay=1e-12

* ---- sampler: sign = 1 when fb is already high at the reference edge -------
asaff fb_d ref_d zero zero sign signb dff_h

* ---- pump: 20 ps ramps of up and dn, current into cp ----------------------
abr_cp [up dn] [upa dna] dac_h
.model dac_h dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
bcp 0 cp i={icp}*(v(upa)-v(dna))/{vdd}

* ---- loop filter -------------------------------------------------------------
r1 cp c1n 8k
c1 c1n 0 75p
c2 cp 0 3.6p
r3 cp vctrl 15k
c3 vctrl 0 0.8p

* ---- VCO: phase deviation in cycles (1 nF integrates 1 nA per cycle/s) ------
bph 0 dphi i=1n*{kvco}*(v(vctrl)-{v0})
cph dphi 0 1n
* DC path for the operating point only (a 1000 s time constant)
rph dphi 0 1e12
bvco vco 0 v={vdd/2}*(1+tanh(4*sin(2*pi*({f0}*time+v(dphi)))))

* ---- the logic and the divider's counter (Icarus through d_cosim) ---------
* inputs din[3:0] = {sign, rst_n, clk_ref, clk_div}, first node = MSB;
* outputs rafin_cosim's {p[3:0], dtc[7:0], band[3:0], icp[3:0], hold, bias_en},
* then the scratch top's thr[15:0]
alogic [sign rst_d ref_d div_d]
+ [p3 p2 p1 p0 d7 d6 d5 d4 d3 d2 d1 d0 b3 b2 b1 b0 i3 i2 i1 i0 hold bias_en
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] logic_beh
* delay: 10 ps from a clock edge to the outputs (a flop's clock-to-q)
.model logic_beh d_cosim simulation="ivlng" sim_args=["loop_behavioural.vvp"] delay=10p

* ---- digital to analog: DTC code and count ---------------------------------
abr_out [d7 d6 d5 d4 d3 d2 d1 d0 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [dv7 dv6 dv5 dv4 dv3 dv2 dv1 dv0 tv15 tv14 tv13 tv12 tv11 tv10 tv9 tv8 tv7 tv6 tv5 tv4 tv3 tv2 tv1 tv0] dac_h
bcode code 0 v=(v(dv0)+2*v(dv1)+4*v(dv2)+8*v(dv3)+16*v(dv4)+32*v(dv5)+64*v(dv6)+128*v(dv7))/{vdd}
bthr thr 0 v=(v(tv0)+2*v(tv1)+4*v(tv2)+8*v(tv3)+16*v(tv4)+32*v(tv5)+64*v(tv6)+128*v(tv7)
+ +256*v(tv8)+512*v(tv9)+1024*v(tv10)+2048*v(tv11)+4096*v(tv12)+8192*v(tv13)+16384*v(tv14)
+ +32768*v(tv15))/{vdd}

* ---- divider output and DTC output ----------------------------------------
bdiv div 0 v={vdd/2}*(1+tanh(({f0}*time+v(dphi)-v(thr))/{wedge}))
bfb fb 0 v={vdd/2}*(1+tanh(({f0}*time+v(dphi)-v(thr)-({f0}+{kvco}*(v(vctrl)-{v0}))*v(code)*{lsb})/{wedge}))

* ---- preset: filter at v0, phase deviation 0 ----------------------------------
.ic v(cp)={v0} v(c1n)={v0} v(vctrl)={v0} v(dphi)=0

* trapezoidal integration (the project's rule); the 1 ps largest step puts
* 279 steps in a VCO period and bounds the bridges' edge jitter to 1 ps
.options method=trap

.control
* one core a run (the project's rule)
set num_threads=1
tran 1p 3u 0 1p
* ---- edge errors: one reference edge each 8 ns, the feedback edge within
* 3 ns of it; the error is a trig/targ difference (meas keeps 7 digits of a
* result: of the difference, not of an absolute time of microseconds); a
* failed meas keeps its old value, so each is reset first
let tper = 8e-9
let tr0 = 27.3/3.5875e9 - 150e-12
let nedge = floor((3e-6 - tr0 - 3e-9) / tper)
let twin = 3e-6 - 1e-6
let k = 2
let emax = 0
let emin = 1
let eabs = 0
let tlock = -1
let estart = 0
while k < nedge
  let ta = tr0 + k * tper - 3e-9
  let tb = tr0 + k * tper + 3e-9
  let tr = -1
  let dt = 1
  meas tran tr when v(ref)=0.6 rise=1 from=$&ta to=$&tb
  meas tran dt trig v(ref) val=0.6 td=$&ta rise=1 targ v(fb) val=0.6 td=$&ta rise=1
  if tr lt 0
    echo "measurement failed: no reference edge near edge $&k"
  end
  let dta = abs(dt)
  if dta gt 3e-9
    echo "measurement failed: no feedback edge near edge $&k"
  end
  let e = dt * 1e12
  if k eq 2
    let estart = e
  end
  let trns = tr * 1e9
  echo "edge k = $&k t_ref_ns = $&trns err_ps = $&e"
  let ea = abs(e)
  if ea gt 5
    let tlock = tr
  end
  if tr gt twin
    if ea gt eabs
      let eabs = ea
    end
    if e gt emax
      let emax = e
    end
    if e lt emin
      let emin = e
    end
  end
  let k = k + 1
end
meas tran ph_a find v(dphi) at=2u
meas tran ph_b find v(dphi) at=3u
let fmean = 3.5875e9 + (ph_b - ph_a) / 1e-6
let ppm = (fmean - 28.7 * 125e6) / (28.7 * 125e6) * 1e6
meas tran vc_end find v(vctrl) at=3u
let epp = emax - emin
let tlockns = tlock * 1e9
if tlock lt 0
  let tlockns = 0
end
echo "phase_error_ps = $&eabs"
echo "phase_error_pp_ps = $&epp"
echo "phase_error_start_ps = $&estart"
echo "freq_error_ppm = $&ppm"
echo "lock_time_ns = $&tlockns"
echo "vctrl_end_v = $&vc_end"
.endc
.end
