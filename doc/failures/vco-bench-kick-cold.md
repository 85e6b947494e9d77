# vco bench: runs at ff stopped at the start once the coil's resistance followed temperature

- Seen: with rafin_coil's series resistance given its temperature coefficient (3.06 ohm at -40 C against 4.11 ohm at 27 C), the vco bench at ff (1.26 V, -40 C, schematic) stopped with "Timestep too small" 0.1-0.3 ns into a band's first run: band 4 at node xvco.vvar (varactor bypass 0.3 pF), band 7 at node itail (bypass 0.6 pF). The tank swung to 2.0 V right after the start.
- Cause: the bench starts the oscillation by holding the tank 0.1 V apart at the operating point; through the coil that sets an initial coil current of 0.05 V / Rs, 12 mA at 27 C but 16 mA at -40 C, and the larger kick overshot the tank's steady amplitude far enough for Newton to fail at the nodes with the sharpest nonlinear charge.
- Fix: the kick is scaled with the coil's resistance at the run's temperature (Rsp's tc1, read from the netlist), so the initial coil current is 12 mA at every corner; band 7 at ff then runs through its 8 ns (the same deck, first control voltage). The model and loop benches start their VCO runs by their own initial conditions and were not changed here.
- Then seen: with the kick scaled up above 27 C too (0.065 V at 105 C), the vco bench at ss stopped at band 0, 0.3 V: "no steady oscillation (swing 0.766 V then 0.750 V)", the swing still falling by 2.1 % between the halves of the measured window as it settled from the start's overshoot onto the lower amplitude of the hotter coil (Q 8.5); it converged to 0.745 V peak to peak. 1 of the 80 points was below the bench's 2 % bound, the next 0.9814.
- Fix: above 27 C the kick stays 0.05 V, as it was before the coil's temperature coefficient; that point then reads 0.9823 (a single run of it at ss). The whole ss run with this kick has not been made.
