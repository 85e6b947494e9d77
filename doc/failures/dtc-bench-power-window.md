# dtc bench: three mismatch samples stopped on the power window's end

- Seen: in CI run CI9 (a clean clone of 51dbd24, 2026-12-20 14:14-15:05 UTC, schematic) the dtc bench's mismatch samples 11, 12 and 14 stopped after their simulation with "mean_power: window [8.2e-09, 5.602000000000001e-07] is not inside the record [0.0, 5.602e-07]", so dtc_inl and dtc_inl_3sigma read no value (the row was pending, so the verdict stayed OPEN).
- Cause: a sample's run ends 0.3 ns before the period after its last code; the power window's end was computed the other way round (the first period's start plus the codes' periods) and came out 1e-22 s later than the record's last point when the last code measured is the run's last one.
- Fix: `power_window` holds the window's end to the record's end where it passes it by under 1 fs and refuses a window that ends later (test in tests/test_dtc_bench.py). The 16 samples then ran to the end (`signoff sim signoff/rafin.toml dtc --samples 16`, 2026-12-20 14:55-15:12 UTC): INL 1.12 to 2.51 ps, samples 7, 9 and 12 above 2 ps, as in the bench before.
