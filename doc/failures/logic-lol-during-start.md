# logic: a loss of lock flagged during the start-up sequence

- Seen: the cocotb bench's lock test (benches/logic_tests.py) at ff, with the
  tuning curves of the vco bench's run at ff: the lock flag set 10.77 us
  after reset at 1.6 ppm and held, but the sticky lol was already set, at
  9.54 us, before lock, so the test's "lock holds with lol = 0" failed. The
  other four corners passed.
- Cause: the lock detector runs from the loop's close on; there it reached
  lock (lock_raw), and the DTC's switching on moved the feedback edge, which
  gave two unclean cycles in a row: a loss of lock of the start-up's own
  making, flagged as if the loop had lost lock in RUN.
- Fix: rafin_core holds lol clear until the sequencer reaches RUN (the lock
  detector's lol_clear input is also driven by !running), so lol reports
  only a loss of lock after the start-up has ended. The bench then passes at
  all five corners (signoff sim signoff/rafin.toml logic, 2026-12-19).
