# loop: "timestep too small" at the VCO's varactor node at ff

- Seen: benches/loop_tb_lock.py at ff (1.26 V, -40 C, schematic, the VCO with its varactor node vvar behind 2 kohm and 0.3 pF): an open-loop run of the whole loop stopped with "Timestep too small ... trouble with node xpll.xvco.vvar" 8.2 ns after its start, right after the first 8 ns that the bench holds to 4 ps steps (the oscillator's start); a power-up run stopped the same way at vctrl (12.2 ns, when the tank's amplitude grew) with 8 ps steps, and ran through with 4 ps. A VCO-alone run started with uic from a few initial conditions (the coil's inner nodes at 0 V) stopped at vvar within 0.1 ns at tt.
- Cause: not isolated. The node carries the varactors' large, strongly nonlinear charge at twice the tank's frequency through the kit's cap_cmim (a 55 mohm resistor before its capacitance, a stiff node for the trapezoidal rule); at -40 C with 8 ps steps Newton fails there and the step collapses.
- Fix: the bench's largest step is 6 ps at ff (T_MAXSTEP_CORNER); 6 ps ran through the same 45 ns open-loop run. The VCO-alone band runs start from the VCO's own operating point (every VCO node, the coil's among them) and run with 4 ps steps.
