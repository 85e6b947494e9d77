# dtc: the bench took 12 to 14 minutes a run

- Seen: the dtc bench, with a uniform 5 ps bound on the time step, took 758 s of ngspice at tt, 777 s on mismatch sample 12 at tt and 835 s at ss (2026-12-19, runs started 13:41, 14:06 and 14:44 UTC, schematic, on 8 cores loaded to 8 or 9), against 5 minutes aimed at; CI runs it 21 times (five corners, 16 samples). It took 830 time points a period, most of them in the flat part of each 4 ns period.
- Cause: the bound that the timed edge needs (the loaded node's slow ramp feeds a threshold that moves ~1 ps per mV) held for the whole period, where nothing needs it.
- Fix: the step is held near 5 ps only in a window around each timed edge, from 40 ps before the input edge to 30 ps after the code's predicted output edge, by isolated 1 pF capacitors driven by 22 GHz sines gated to the windows (connected to nothing of the circuit; the trapezoidal rule's own error control then keeps steps of about 5.6 ps there), and by 80 ps elsewhere; a run whose output edge falls outside its window fails. Eight sines, their phases pi/8 apart, keep the error estimate even over the phase. On a 23-code run of the same deck at tt against a uniform 1 ps bound, the steps between adjacent codes scattered by 0.012 ps rms with a sine and a cosine only (one step rejected for five accepted; windows from 100 ps before to 50 ps after, 40 ps elsewhere), 0.006 ps with eight sines and those windows, 0.002 ps with eight and the windows above.
- Check, old / new bench, same netlists (schematic; runs of 2026-12-19, the new ones started 15:02 (tt), 15:07 (sample 12) and 15:14 UTC (ss)):

  | figure | tt | tt, sample 12 | ss |
  | --- | --- | --- | --- |
  | range_ps | 583.4515 / 583.4611 | 562.3678 / 562.3845 | 869.4110 / 869.4333 |
  | inl_ps | 1.4198 / 1.4257 | 2.5106 / 2.5118 | 1.6010 / 1.6042 |
  | lsb_ps | 2.2880 / 2.2882 | 2.2112 / 2.2113 | 3.3553 / 3.3555 |
  | codes_282 | 125 / 125 | 131 / 131 | 86 / 86 |
  | dnl_ps | 0.0948 / 0.0995 | 3.7390 / 3.7195 | 0.1844 / 0.1900 |
  | inl_all_ps | 1.8956 / 1.8945 | 2.0410 / 2.0396 | 4.9185 / 4.9144 |
  | delay0_ps | 232.9585 / 232.9464 | 226.2956 / 226.2903 | 336.0619 / 336.0047 |
  | min_step_ps | 2.1933 / 2.1887 | -1.5278 / -1.5082 | 3.2092 / 3.2088 |
  | monotonic | 1 / 1 | 0 / 0 | 1 / 1 |
  | power_uw | 82.870 / 82.887 | 82.850 / 82.870 | 74.372 / 74.372 |
  | ngspice s | 758 / 274 | 777 / 300 | 835 / 343 |

  The figures moved by at most 0.01 ps but for: the range at sample 12 (+0.017 ps) and at ss (+0.022 ps), the DNL and smallest step of sample 12 (-0.020 / +0.020 ps, both the back-step at code 128), the delay of code 0 at tt (-0.012 ps) and at ss (-0.057 ps: every delay at ss reads 0.04 ps lower, the input edge's crossing read 0.038 ps later). Single delays moved by -0.003 ps on average (tt; -0.032 to +0.008 ps), adjacent steps by 0.005 ps rms (0.033 ps at most). The old bench is no reference at that level: on a 23-code run of its deck at tt against a uniform 1 ps bound, the 5 ps bound read the delays +0.07 ps high at code 0 falling to -0.06 ps at code 255 (the range 0.13 ps short), the new windows -0.12 ps; both kept adjacent steps within 0.007 ps.
- Still open: at ss the run takes 343 s, over the 5 minutes. Further cuts, not run on the whole bench: 160 ps outside the windows (3 % fewer iterations on the 23-code test; the second design pass's bench stopped at ss with "timestep too small" at 160 ps), five codes in the first run instead of nine (about 2 %; it places the reference less close to each edge). The windows' starts (the gate's ramp and the input source's corner) cost about 18 of the 233 points a period.
- Later (2026-12-20, schematic): the window over the arbiter flop's answer (see the failure note on the dtc bench's stopped samples) costs 4.8 % more Newton iterations. The whole bench took 299-503 s a run (03:11-04:00 UTC, 21 runs three at a time at load about 6), 214k-264k iterations. On sample 2 at tt, 156 of a period's 247 time points lie in the paced windows: input edge 38, node a's ramp 80, output edge 14, the flop's answer 24. Outside them lie 91. A first run without pacing (only its far reference window) together with MAX_STEP 160 ps cut the iterations by 5.6 %, but moved the figures: INL at tt +0.028 ps, range +0.041 ps; sample 1 INL -0.025 ps, range +0.051 ps (runs 04:05-04:12 UTC, tt and samples 1-2, not kept). The reference's placement and the settling outside the windows matter at that level.
