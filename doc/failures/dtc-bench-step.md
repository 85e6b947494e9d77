# dtc: the bench's delays move with the time step

- Seen: in the dtc bench's first run (11 periods, codes 0 to 255, schematic, tt), a uniform 20 ps step bound moved single delays by up to 1.3 ps against a 2 ps bound (5 ps: within 0.07 ps); a 50 ps bound with trtol=1, reltol=1e-4 or chgtol=1e-16 moved them by 1 to 3 ps, and a 200 ps bound by up to 27 ps. The 5 ps bound held every point of the 4 ns period to 5 ps, 830 points a period, and the whole bench ran for about 12 minutes.
- Cause: the loaded node's slow ramp feeds a skewed inverter whose switching moves ~1 ps per mV at the top codes, and the trapezoidal rule's error estimate (on charge) lets the step grow on that smooth ramp well past what the timing needs; most of each period (the falling edge, the code change, the settling, the flat rest) needs no such step.
- Fix: the bench holds the step near 5 ps only in a window around each timed edge, from 100 ps before the input edge to 50 ps after the code's predicted output edge, by two isolated 1 pF capacitors driven by a 22 GHz sine and cosine gated to the windows (connected to nothing of the circuit), and bounds it by 40 ps elsewhere (with 160 ps the ss run stopped with "timestep too small" at the DTC's supply node 0.3 ns after a falling edge). On the 11-period test the delays then sat 0.06 to 0.09 ps below the 2 ps run's (a spread of 0.03 ps) with 2.4 times fewer Newton iterations; sampling the ramp coarsely (80 ps) between windows at the two edges moved delays by up to 1 ps, so the whole ramp stays in the window.
- Check on the whole bench (the previous DTC netlist, 0.5 um switches, schematic, tt, no mismatch): 5 ps everywhere / windows: range 583.452 / 583.465 ps, INL 1.420 / 1.427 ps, LSB 2.2880 / 2.2881 ps, DNL 0.095 / 0.104 ps, INL over all codes 1.896 / 1.901 ps, delay of code 0 232.96 / 232.95 ps, smallest step 2.193 / 2.184 ps, monotonic both, power 82.87 / 82.88 uW; 223,000 / 74,000 time points, 12.7 / 5.6 minutes of CPU (17 / 7.3 of wall clock, on a machine running about 20 simulations on 8 cores).
