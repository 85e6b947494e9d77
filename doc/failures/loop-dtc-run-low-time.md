# loop bench: the DTC run's 4 ns period left charge on the drawn DTC at ss

- Seen: the loop bench with the drawn DTC and its range at ss
  (`signoff sim signoff/rafin.toml loop --corner ss`, 2026-12-22
  08:25-09:20 UTC, extracted): step_match 24.5 % against at most 20 (a
  row met before), with the other rows met (lock 0.65 ppm, qnc 7.42 ps,
  spur -74.9 dBc). The model's edge errors sat some 8 ps under the
  transistors' from the first edges on. The bench's own DTC run read an LSB
  of 1.444 ps at range 13 (193 codes a VCO period) where the dtc bench
  reads 1.547 ps about C0 and the loop's own edge errors said 180 codes
  (dtc_gain_loop_opt_err_pct -6.55 %); its delays bent down at the top:
  the steps of 8 codes fell from 28.4 ps at code 0 to 16.2 ps at code 255
  at range 0, and from 11.8 to 6.7 ps at range 13.
- Cause: the DTC run stepped one code each 4 ns with the input high for
  the divider's 2.6 ns, so node a and the switched-in plates had 1.4 ns to
  empty before the next edge; the drawn DTC's larger units (1 um switches,
  grown MIMs) behind I2's 4 um NMOS keep part of their charge at ss in that
  time, more at the high codes. The loop itself leaves 5.3 ns of low time
  (8 ns a reference period), so the model took delays that the loop never
  has, and the LMS's preset (10 % off the run's optimum) was off the loop's
  own optimum by more than the 10 % asked.
- Fix: the DTC run steps one code a reference period (DTC_PER 8 ns): at ss
  its delays are straight again (range 0: the steps of 8 codes 28.4-28.8 ps
  over the whole range, code 255 at 1369 ps; 2026-12-22 09:25 UTC). The
  dtc bench keeps its 4 ns period with 2.5 ns of low time (its range at r
  = 0 at ss, 928 ps, within 1 % of this run's 918 ps).
