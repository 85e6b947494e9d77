# model bench: the pump's charge per cycle moved with the time step

- Seen: the PFD driving the pump at code 7 into 0.6 V, edge offsets of +-5 ps in alternate cycles (model bench, tt, schematic, the second design pass's blocks, 2026-12-19): the gain read 224 uA with a 5 ps largest step and 194 uA with 20 ps; the DTC's delays moved by up to 1.2 ps between 5 ps and 20 ps steps (codes 0-255).
- Cause: the charge of a cycle is the difference of two nearly equal up and down pulses; the trapezoidal rule's error control keeps each edge's voltage right, not the integral of the pump's current over the switch transitions, and a long step across a 30 ps edge misplaces it.
- Fix: 2 ps steps for the pump (as pfd_tb_deadzone) over reference cycles of 3 ns instead of 8 ns (the charge is made in the first 0.5 ns of each cycle; alternate offsets leave the dummy node where it was): 224.5 uA at code 7, the two pairs within 0.05 %. The DTC's delays come from the dtc bench's own procedure and steps. The steady-offset runs of pfd_tb_deadzone read 229 uA (0.229 fC/ps): six cycles at one offset let the pump's dummy node drift (see cp-one-sided-drift), which the alternate offsets of a locked loop do not.
