# loop: at ss the LMS rests 5 % below the DTC run's optimum

- Seen: the loop bench at ss (schematic, 2026-12-19, 13:46-15:43 UTC) started the DTC gain at 74.85 codes a VCO period, 10 % below Tvco over the LSB of its own DTC run (83.16); the LMS brought it to 78.3-79.0 by tick 75 and held it there to the end (79.02, -4.98 %). At tt and ff the same LMS ended within 1.4 % (120.79 against 122.46, 190.30 against 188.65). The loop locked at ss (7.51 ppm, edge error 8.68 ps).
- Cause: not isolated. The flop's zero sits -1.95 ps from the PFD-and-pump zero at ss (saff bench, 14:19 UTC), against -0.89 at tt; a constant offset does not move the LMS (its centre removes the residue's mean) but it shrinks the share of decisions that carry the gain's sign. The DTC run's LSB is a least-squares slope over codes 0-96, where the loop uses 0-79 and the steps grow with the code at ss (3.28 to 3.40 ps a code); that accounts for well under 5 %. Not yet checked: the edge errors of the locked window regressed on the residue, which would show whether 79 codes or 83 is the gain that cancels the quantization error in the loop.
- Fix: open (signoff/pending, lms_loop).
- Attempt 2 (the gears and runs of the note on the LMS's frequency ramp, 2026-12-19 20:54-22:51 UTC, schematic): the DTC run's fit now takes every 8th code up to the first past Tvco (0-88 at ss): 83.24 codes against 83.16, so the fit was not the cause. The loop's own optimum, from the window's edge errors regressed on the residue that set each edge's code (dtc_gain_loop_opt), is 80.33 codes (rafin_cosim) and 80.85 (rafin_core), 3.5 % and 2.9 % below the DTC run's, where at tt and ff it agrees with the DTC run within 0.2 % (122.41 and 122.52 against 122.30; 188.26 and 188.16 against 188.40): at ss the DTC's LSB in the loop is some 3 % larger than in the DTC run. The LMS rested at 78.07 codes (rafin_cosim, 2.8 % below the loop's optimum: its tracking gear, 1/64 code a tick, moved it 0.7 codes up over the window) and at 81.16 (rafin_core, 0.4 % above). Still open: why the DTC's steps at ss differ between the DTC run (the divider's output stage driving it, codes from 500 ohm levels) and the loop, and a lms_loop judged against the loop's own optimum.
- Attempt 3 (the cause; the CI run of 95359e4's loop at ss, 2026-12-19 23:07 UTC to 2026-12-20 00:25, schematic, its waveform read again): the DTC's own step in the loop is the DTC run's. The delay from each rising edge of the divider's output to the feedback edge, fitted against the code that the logic gave that edge over the last 1 us (124 edges, codes 7-78), is 3.350 ps a code at ss (2.286 at tt, 1.482 at ff), so Tvco over it is 83.21 codes at ss against the DTC run's 83.24 (tt 121.93, ff 188.12). What differs is the divider's output edge: at ss it comes 230.9 ps after an LO rising edge except the edges that start a 28-period, which come at 224.0 ps, 6.9 ps early (tt 0.2 ps, ff 0.1 ps); the divider's ratio bench traced it to the first cell's flag, which set the output and also drove the swallow gate whose load follows p0 (see the failure note on the divider's edge at ss). At N = 28.7 those edges' place in the carry pattern is fixed, so its error is a function of the residue: the flop's sign carries it, the LMS moves the gain to cancel part of it with the DTC, and the regression of the edge errors on the residue reads it as a gain 3.5 % smaller: with each edge moved by its divider period's latency off the median (the latency of the divider edge before it, after the LO edge before that), the same regression gives 82.91 codes at ss (80.26 without), 122.84 at tt (122.57), 188.37 at ff (188.52), within 0.4 % of the DTC run's at every corner. The cause is the divider's ratio-dependent edge (signoff/pending, mmd_edge_ratio), at the loop's 3.5875 GHz some 6.9 ps at ss where the ratio bench had read 0.6-1.9 ps at its own frequency; the fix is the divider's (its output retimed on its input clock).
