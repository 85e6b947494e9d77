# rafin_pfd: flop output node had no DC value

- Seen: the operating point of pfd_tb_deadzone put both flop outputs y at ~0.75 V (neither rail).
- Cause: with the clock low and the flop armed, y is a dynamic node: no device connects it to a rail, so the DC solution set it from leakage and gmin.
- Fix: a weak PMOS keeper (0.15 um / 1 um, gate on the inverted y) holds y high while the flop idles; y now starts at vdd. The keeper is off while y is low, so the up/dn state still holds through a long pulse.
