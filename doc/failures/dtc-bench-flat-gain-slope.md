# dtc bench: a flat gain run fitted to a positive slope of rounding noise

- Seen: the unit test of the dtc bench's gain pick
  (`tests/test_dtc_bench.py`, `make test`, 2026-12-22 20:00 UTC, on a clean
  clone with numpy 2.4.6 and its OpenBLAS 0.3.31) failed on its flat input,
  300 ps at every gain code: the least-squares slope came out +3.3e-28 s a
  code, so the pick took 282 ps / 3.3e-28 s as the codes a VCO period and the
  range rule stopped with a ValueError on a gain word past its 24 bits, where
  the bench was to stop with its own message. The same test had passed in
  CI run CI19.
- Cause: the check was `slope > 0`, and the fitted slope of a flat line is
  rounding noise, about 1e-16 of the delays, whose sign the floating-point
  library decides.
- Fix: the slope counts as a rise only where it moves the delays over the
  fitted codes (64 to 160) by more than 1e-9 of their size; a real LSB moves
  them by 148-349 ps. The test also gives the pick a falling line now.
