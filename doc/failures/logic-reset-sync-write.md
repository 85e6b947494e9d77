# logic: a register write right after reset is lost

- Seen: the cocotb bench's integer-mode test (benches/logic_tests.py) wrote
  FREQ = 29 and then CTRL (integer mode, restart) in the first two
  reference cycles after rst_n rose; the divider then ran at p = 12 (N = 28)
  instead of 13.
- Cause: rafin_core releases its clk_ref domain through a two-flop reset
  synchroniser, so the register block is still in reset on the first two
  reference edges after rst_n; the FREQ write fell on one of them.
- Fix: none in the logic (the synchroniser is what makes the release safe);
  a write must come on the third reference edge after rst_n or later, and
  the bench's driver holds queued writes until then.
