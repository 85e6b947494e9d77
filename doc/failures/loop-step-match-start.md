# loop: the model settles the starting error faster than the transistor loop

- Seen: step_error_pct (benches/loop_tb_lock.py's step_match, applied
  offline to the loop runs of the CI of 95359e4, 2026-12-19 23:07 UTC to
  2026-12-20 00:38, schematic; the model's blocks measured again at each
  corner by the model bench's functions, 27-31 s of ngspice a corner) reads
  46.6 % at tt, 15.0 % at ss and 22.2 % at ff against at most 20 %. The
  transistor loop's edge errors, averaged over the residue's 10-edge period,
  fall from 36.6 to -2.5 ps over the first 0.25 us at tt, where the model's
  fall from 34.0 to -15.5 ps; with the transistors' own logged DTC gain in
  the model in place of its LMS the figures are 37.2, 32.4 and 23.2 %, so
  the LMS's path is not what sets them (at ss the model's own LMS, which ends
  8 codes above the transistors', happens to offset most of the difference).
- Cause: the transistor loop does not start from rest. Measured minus model
  (logged gain) grows by about 0.65 ps an edge from the first edge at tt
  (0.55 at ss, 0.4 at ff) and levels off near 13 ps (tt; 12 ss, 9 ff) after
  some 20 edges: a
  VCO running slower than the model's, from the start, not a loop gain that
  differs (a loop gain error would first show where the loop's correction
  does). The open-loop runs show why: the LO frequency at the preset, over
  windows of 4 ns, still falls through the window that gives the open-loop
  error (open_c at tt: +106, +87, +51, -30 ppm from 16 to 32 ns; vctrl's mean
  falls 0.2 to 1.2 mV every 4 ns there, in every open-loop run at the three
  corners), so the
  bench's open-loop error (+35.0, +22.6, +6.4 ppm, the mean over 20-32 ns)
  is not the VCO's frequency after the steady start. As a check only (not
  used in the figure), the model with a frequency error of -50 ppm in place
  of the measured one reads 19.0, 15.9 and 6.1 % (own LMS), and 12.3, 9.9 and
  7.6 % with the logged gain. The PFD-and-pump gain is not the cause: the
  same pump deck at edge offsets of +-15 to +-45 ps, with the loop's 8 ps
  time-step bound and at 0.65 V reads 211-227 uA against the 224.5 uA that
  the model uses at tt, 224-235 against 233.1 at ss, 207-228 against 223.7
  at ff (model_tb's cp_gain deck with its offsets changed, outside the
  bench, 2026-12-20 03:05-03:08 UTC): at most 8 % low, not the 30-50 % that
  a loop gain would need to explain the figures.
  A second, smaller difference of the start: the open-loop runs' feedback
  edges, loaded through the 1 ohm tie by the reference's inputs, come 9-21 ps
  later than the closed run's, so the first steady edge is 34.6, 29.3 and
  38.3 ps late, not PHASE0 = 50 ps (the comparison starts the model from the
  measured edge), and the two edges before it carry -10 to -21 ps.
- The LMS's path: rafin.model.LmsRtl, stepped from the logged gain with
  the sign of the measured edge error, gives the logged gain at every tick
  except where the flop decided otherwise; those are all small errors of one
  sign at each corner: up to -1.1 ps at tt (15 of 158 ticks), up to -4.7 ps
  at ss (66), up to +3.4 ps at ff (35), so the flop's zero in the loop sits
  some ps off the PFD's edge crossing (at ss it judges a feedback edge up to
  4.7 ps early as late). The model takes the flop's offset as 0 (the model
  bench does not measure it), so its LMS takes another path: at the span's
  end 123.9 against 120.9 codes at tt, 85.8 against 77.8 at ss, 196.6
  against 185.6 at ff.
- Fix: open (signoff/pending, rafin:spec:step_match). The bench's preset
  part would need a start at rest: the open-loop frequency measured where
  the VCO has settled (or the closed run started later), and the open-loop
  runs' feedback loaded as in the closed run.
