# loop: the pump pushed the filter 0.4 V off its preset at start

- Seen: in the first closed-loop runs of benches/loop_tb_lock.py (tt, schematic, with fixed-delay stand-ins for the DTC and the flop in a scratch deck), the pump's output rose from the 0.655 V preset to 1.07 V in the first 2.2 ns, the loop then slewed for 300 ns and the last 0.2 us read 2600 ppm of frequency error.
- Cause: the reference source started low while the feedback sat high, so the operating point left the PFD's up flop set; up stayed on until the divider's first edge at 2.2 ns. A second cause followed: the reference edges that follow the divider's start-up were interpolated between two open-loop runs at other control voltages and came 0.8 ns off the real ones, and one high time of 4 ns swallowed the next edge, which gave a 7 ns dn pulse.
- Fix: the reference starts high (as in the open-loop runs, where it is the feedback itself), so the operating point has the PFD reset; a third open-loop run at the preset control voltage gives the start-up edges that the reference follows, and each start-up pulse is high for half the gap to the next edge.
