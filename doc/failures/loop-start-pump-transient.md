# loop: the first 0.2 us after the switch-over are a pump transient, not the phase step

- Seen: shortened runs of benches/loop_tb_lock.py (schematic, blocks of 2026-12-19 08:12). At ss the reference's first steady edge led by 48.8 ps as set, yet the edge error swung to -98 ps 100 ns later and was back to -15 ps only 190 ns after the switch-over. Over the open-loop part of every run, cp and vctrl sat 35-45 mV above C1's plate (cp - c1t 35 mV from 30 to 56 ns at ss, 4.4 uA through R1), so the LO ran 1500-1800 ppm fast at the switch-over although the filter's charge matched the locked state (filter_error -0.09 mV). With the blocks of 09:30 the open-loop mean control voltage rose 127 mV above the filter's start within 20 ns (tt).
- Cause: the uic start. ngspice starts the kit's MOS models (PSP through OSDI) with empty charges whatever the initial conditions say, so node voltages set on MOS gates collapse at t = 0: the pump's reference line icp_ref falls from 0.48-0.54 V to about 0.08 V and its 10 uA recharges the mirror's gates with a time constant of about 22 ns (0.46 V of 0.54 V at 34 ns, ss). While it settles the pump's up and down currents differ, and the PFD's reset pulses of every cycle pump several uA into cp. A whole-loop operating point would start settled, but it cannot be solved without singular-matrix warnings (doc/failures/loop-ss-operating-point.md).
- Fix: open. Candidates: a longer open-loop part before the switch-over (icp_ref is within 1 % after about 100 ns), at the cost of every open-loop run and the closed run; a settling time longer than 0.2 us before the 1 us window; or an operating point of the whole loop with the dynamic nodes given a DC path that the shared runner accepts.
