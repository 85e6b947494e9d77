# saff: the offset trim's decode in the cell slowed the whole loop by 30 %

- Seen: with the flop's 6-bit offset trim (the note on the flop's offset and the LMS's dead zone) the loop bench at tt took 3374 s of ngspice (`signoff sim signoff/rafin.toml loop --corner tt --out build/runs/loop_tt`, 2026-12-20 18:03-19:00 UTC, schematic), against 2609 s before it: +30 %, over the sign-off run's 60-minute budget. The open-loop run open_a (68 ns of the whole loop, the same deck step) took 168 s, 2.47 s a ns, in that run.
- Cause: the loop's run time goes with the device instance count, not with the devices' m. The trim added 72 instances to rafin_saff, 12 capacitor groups and 60 in their decode and drive gates (6 inverters, 12 NANDs of m = 2^k), against the arbiter's 62; nothing in the decode needs to be analog.
- Fix: the decode moved into the logic. rafin_trim decodes its code's next value (rafin_trim_dec: sb_k = NOT(c5 AND ck), sa_k = NOT(NOT c5 AND NOT ck), sax = c5, the cell's former code-to-units map) and registers it on the code's own edge; rafin_core puts out the 11 nets (saff_sa, saff_sax, saff_sb) beside the code (saff_trim, still read through TRIM[21:16]). The cell's ports are now the capacitor groups' source/drain nets (clk d sa0..sa4 sax sb0..sb4 q qb vdd vss); yb's always-off mirror unit has its source and drain tied to vdd in the cell. The cell keeps 74 instances (62 + 12 capacitor groups). The benches drive the nets through 500 ohm, a logic gate's output resistance: the loop bench from the logic's bridged outputs (the operating point at code 32, every net high), the dtc bench and the loop's DTC run at code 32, the saff bench from a code through one Python decode, which a test holds equal to the logic's table for all 64 codes (and a table with the sides swapped fails).
- Found on the way: rafin_core_cosim with one 36-bit output vector hung ngspice's d_cosim (Icarus) in the first transient step (a 30 ns deck at 100 % CPU for 60 s and more, the loop's open_a at 7 minutes and counting); with the trim nets as a second output port of 11 bits (dout 25 bits, then dtrim) the same deck ran in 0.2 s (2026-12-20 19:33 UTC). The instance's node list is unchanged.
- Runs (schematic, `signoff sim signoff/rafin.toml saff --corner C --out build/runs/saff_C`, 2026-12-20), before (the cell with its decode, 17:21-17:37 UTC) and after (19:05-19:10 and 19:18-19:25 UTC):
  - tt: offset at code 32 -0.840 -> -0.845 ps (flip point +0.055 both, PFD zero +0.894 -> +0.899), step 0.540 -> 0.538 ps a code (0.542/0.538 -> 0.538/0.538), range +17.3/-16.7 -> +17.2/-16.7 ps, clk-q 380 ps and power 33.3 uW both; 441 -> 293 s of ngspice (32 runs each).
  - ss: offset -1.829 -> -1.408 ps, the flip point the same (+0.148 both) and the PFD zero +1.977 -> +1.556 ps (see below), step 0.679 -> 0.679 ps a code (0.684/0.673 both), range +21.9/-20.9 both, clk-q 552 ps and power 29.5 uW both; 545 -> 382 s (37 runs each).
  - The ss offset's change is the pump reference's, not the flop's: the cell with its decode inside, run in this tree (whose rafin_bias is newer than that of the runs before), reads at ss the same PFD zero +1.556 ps, offset -1.408 ps, flip points +22.037 / +0.148 / -20.724 ps at codes 0 / 32 / 63 and step 0.679 ps as the cell with the decode in the logic, in 507 s of ngspice against 382 s (2026-12-20 19:41-19:50 UTC, the same command on a copy of that tree). At tt code 0's flip moved 17.38 -> 17.26 ps, one step of the trim runs' 0.125 ps bisection grid.
  - The loop bench at tt (`signoff sim signoff/rafin.toml loop --corner tt --out build/runs/loop_tt`, 2026-12-20 19:35-19:41 UTC, stopped once its open-loop runs had run): the operating point passes (4 s), open_a (68 ns, 6852 time points, -98.2 ppm at 0.67514 V) takes 124 s, 1.82 s a ns, open_b 119 s (+4.9 ppm), the DTC run 63 s, at a load of 2-5 on the 8 cores. The cell with its decode inside, in this tree (the same command on a copy of it, 19:50-19:55 UTC, load 1.1-1.5, stopped alike): open_a 139 s, 2.04 s a ns (6853 points, the same control voltage), the DTC run 92 s: -11 % on open_a and -32 % on the DTC run at a higher load. The run before (its own tree, 18:06 UTC, load not recorded) took 168 s for open_a, 2.47 s a ns. The whole closed run was not made here, so the bench's new total is not measured.
