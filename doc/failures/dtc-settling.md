# dtc: top codes short with a weak pull-down on the loaded node

- Seen: with a 2 um NMOS in the driver of the loaded node, the codes above ~200 came out up to 5.7 ps early against the line (a concave top) with the bench's 2.5 ns of low time; the same circuit with an 8 ns period was straight there (scratch runs, schematic, tt).
- Cause: after the falling edge the NMOS empties node a and every on-plate (up to ~0.6 pF) through the switches; 2.5 ns were about five time constants, so ~1 % of the charge was still there at the next rising edge, more at higher codes.
- Fix: the driver's NMOS is 4 um; in scratch runs of that chain the range with the 4 ns period (1.5 ns high, 2.5 ns low) and with an 8 ns period then agreed to 0.1 ps.
