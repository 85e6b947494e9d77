lf_tb_ac: rafin_lf impedance, loop gain from it, and the hold settling
* AC: a 1 A AC current into cp (hold = 0); v(cp) is the impedance Z(cp)
* and v(vctrl) the transimpedance to the VCO's control. From the latter,
* with Icp = 200 uA, Kvco = 150 MHz/V and N = 28.7, the open-loop gain
*   G(f) = Icp * Kvco / N * v(vctrl) / (2 pi f)   (1/rad per rad)
* gives the unity-gain frequency and phase margin, and G/(1+G) the
* closed-loop -3 dB bandwidth: the header's 1.24 MHz, 58 deg, 2.07 MHz,
* now with the kit's resistors and capacitors.
* Figures: z_1mhz_kohm (|Z(cp)| at 1 MHz; header network: 7.63 kohm),
* z_1mhz_deg (-26.6 deg), z_ph45_khz (where the phase of Z(cp) rises
* through -45 deg: 300.7 kHz for the header network, whose zero is at
* 265 kHz and pole at 5.79 MHz, so it checks R1 C1 and C2 together),
* fc_mhz (1.24), pm_deg (58.2), bw_mhz (2.07).
* Transient: the filter starts at 0.3 V, hold rises at 20 ns and ties it
* to vmid from the real rafin_bias; hold_settle_ns is the time from hold
* rising until C1's top plate is within 10 mV of vmid's settled value.

Vdd vdd 0 {vdd}
Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias
* the pump's and the VCO's input diodes load the bias outputs
XMl1 icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMl2 ivco_ref ivco_ref 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
Vhold holds 0 pwl(0 0 20n 0 20.05n {vdd})
Rhold holds hold 50
Xlf cp vctrl hold vmid 0 rafin_lf
Iac 0 cp dc 0 ac 1
* 1 Gohm to 0.6 V sets the DC level of the otherwise floating filter; it
* changes |Z| by less than 0.01 % at 100 kHz.
Vdc vb 0 0.6
Rdc vb cp 1G
.ic v(cp)=0.3 v(vctrl)=0.3 v(xlf.c1t)=0.3

* trapezoidal integration, as every deck of the project: no numerical
* damping of the edges and of the loops' ringing
.options method=trap
.control
* ---- AC ----
* hold stays at 0 through the operating point at t = 0 of the pwl
ac dec 200 100k 100meg
let zc = v(cp)
let zv = v(vctrl)
let zm = mag(zc)
let zp = cph(zc)
meas ac zr find zm at=1meg
meas ac zph find zp at=1meg
let zph_deg = zph*180/pi
let ph = cph(zc)*180/pi
meas ac fzero when ph=-45 rise=1
let gol = 200e-6*150e6/28.7*zv/j(2*pi*frequency)
let gm = mag(gol)
meas ac fc when gm=1 fall=1
let phg = cph(gol)*180/pi
meas ac phc find phg when gm=1 fall=1
let tcl = mag(gol/(1+gol))
meas ac f3 when tcl=0.70710678 fall=1
let z_1mhz_kohm = zr/1000
let z_ph45_khz = fzero/1000
let fc_mhz = fc/1e6
let pm_deg = 180+phc
let bw_mhz = f3/1e6
echo z_1mhz_kohm = $&z_1mhz_kohm
echo z_1mhz_deg = $&zph_deg
echo z_ph45_khz = $&z_ph45_khz
echo fc_mhz = $&fc_mhz
echo pm_deg = $&pm_deg
echo bw_mhz = $&bw_mhz
* ---- hold transient ----
* 0.5 ns steps: the settling takes hundreds of ns, no fast edges inside
tran 0.1n 2u 0 0.5n
meas tran vmid_end find v(vmid) at=2u
* the error against vmid's settled value: vmid itself dips while it
* charges the filter
let err = abs(v(xlf.c1t)-vmid_end)
meas tran tset when err=0.01 fall=1 from=20n
let hold_settle_ns = tset*1e9-20
meas tran vmid_dip min v(vmid) from=20n to=2u
echo hold_settle_ns = $&hold_settle_ns
.endc
.end
