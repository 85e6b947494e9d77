# loop: at ss the LMS rests 5 % below the DTC run's optimum

- Seen: the loop bench at ss (schematic, 2026-12-19, 13:46-15:43 UTC) started the DTC gain at 74.85 codes a VCO period, 10 % below Tvco over the LSB of its own DTC run (83.16); the LMS brought it to 78.3-79.0 by tick 75 and held it there to the end (79.02, -4.98 %). At tt and ff the same LMS ended within 1.4 % (120.79 against 122.46, 190.30 against 188.65). The loop locked at ss (7.51 ppm, edge error 8.68 ps).
- Cause: not isolated. The flop's zero sits -1.95 ps from the PFD-and-pump zero at ss (saff bench, 14:19 UTC), against -0.89 at tt; a constant offset does not move the LMS (its centre removes the residue's mean) but it shrinks the share of decisions that carry the gain's sign. The DTC run's LSB is a least-squares slope over codes 0-96, where the loop uses 0-79 and the steps grow with the code at ss (3.28 to 3.40 ps a code); that accounts for well under 5 %. Not yet checked: the edge errors of the locked window regressed on the residue, which would show whether 79 codes or 83 is the gain that cancels the quantization error in the loop.
- Fix: open (signoff/pending, lms_loop).
- Attempt 2 (the gears and runs of the note on the LMS's frequency ramp, 2026-12-19 20:54-22:51 UTC, schematic): the DTC run's fit now takes every 8th code up to the first past Tvco (0-88 at ss): 83.24 codes against 83.16, so the fit was not the cause. The loop's own optimum, from the window's edge errors regressed on the residue that set each edge's code (dtc_gain_loop_opt), is 80.33 codes (rafin_cosim) and 80.85 (rafin_core), 3.5 % and 2.9 % below the DTC run's, where at tt and ff it agrees with the DTC run within 0.2 % (122.41 and 122.52 against 122.30; 188.26 and 188.16 against 188.40): at ss the DTC's LSB in the loop is some 3 % larger than in the DTC run. The LMS rested at 78.07 codes (rafin_cosim, 2.8 % below the loop's optimum: its tracking gear, 1/64 code a tick, moved it 0.7 codes up over the window) and at 81.16 (rafin_core, 0.4 % above). Still open: why the DTC's steps at ss differ between the DTC run (the divider's output stage driving it, codes from 500 ohm levels) and the loop, and a lms_loop judged against the loop's own optimum.
