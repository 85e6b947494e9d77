# loop: the filter lost its preset in the first nanoseconds of a uic start

- Seen: the first uic starts of benches/loop_tb_lock.py (ss, schematic) set the filter's nodes (C1's plate, cp, vctrl) to the preset 0.64 V with `.ic`, yet vctrl read 0.24 V at 2 ns and drifted on to 0.03 V by 75 ns; the open-loop frequency then meant nothing.
- Cause: the kit's cap_cmim is a subcircuit, a 55 mohm resistor from its plus terminal to an inner node that carries the capacitance. With uic every node without an initial condition starts at 0 V, so the capacitors themselves started empty and the plates' 0.64 V collapsed onto them at once; vctrl then followed C1 through R1 and R3.
- Fix: the bench's initial conditions name the inner node of each filter capacitor too (xpll.xlf.xc1.1, xc2.1, xc3.1), and the rest of the analog core starts from its operating point (every node of the bias, pump, filter and VCO, the capacitors' inner nodes among them); the filter then holds its preset to within a few mV over the open-loop runs.
