# mmd: the static second cell did not raise its flag at ss above 4.0 GHz

- Seen: with the differential divider buffer (full swing at 4.4 GHz) and the former cells, the divider gave no output at ss, 4.4 GHz: the first cell divided by 2, but the second cell (the static C2MOS rafin_div23, clocked at 2.2 GHz) never raised its flag m1, so the first cell never swallowed (sandbox runs of the mmd bench's deck with node probes, schematic, 2026-12-20 17:16 UTC). The same cell with every width 1.7 times larger divided its own clock wrong (6-8 fin periods a cycle instead of 4). Earlier: near 2.3 GHz of its input at ss cold (see the failure note on the divider's speed at ss).
- Cause: the static cell's master (three devices in series in each of its clocked gates) and its clock-to-clock race between the master's and the slave's clock devices (its header) leave no margin at 2.2 GHz at the slow corner; scaling the cell moved that race.
- Fix: cell 1 is a TSPC 2/3 cell (rafin_div23_tspc1 in rafin_mmd.spice: flops A and M as the first cell's former ones, with the release path's stage 2 and 3 of flop M larger, and one more inverter so that its fout is its state, true, as the static cell's was: cells 2 and 3 keep the same clock polarity and the timing contract stays). The first TSPC try with the first cell's 2.0 / 1.0 um fout inverter stalled the first cell (its fout 0.75-1.18 V at ss, 4.4 GHz); the fout inverter is 3.0 / 1.5 um. With cell 1 in rafin_div23_tspc.spice the benches failed at once ("unknown subckt rafin_div23_tspc1"): signoff's cell netlist takes only the cell's own subcircuit from its file, so a second subcircuit there is not seen; it lives in rafin_mmd.spice, which the benches include.
