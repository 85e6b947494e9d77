# Datasheet: the loop's settling figure read as a preset-mode start's

- Seen: the figures at each corner gave "start error to within 20 ps" as
  0.205 / 0.218 / 0.161 us at tt / ss / ff, and the preset-mode paragraph
  said the loop is closed from the start, so the two read as a settling
  time of about 0.2 us from any preset-mode start. A run of the whole
  transistor loop (rafin_pll, schematic blocks with the drawn DTC's
  extraction, rafin_core co-simulated in preset mode, N = 28.7; its date and
  time are not recorded in the tree) started the reference
  at 3 ns through 50 ohm, some 10 ns before the divider's first edges. The
  PFD pumped vctrl from its preset 0.557 / 0.695 / 0.547 V to 0.77 / 1.04 /
  0.84 V within 0.2 us, above the pump's 0.3-0.9 V window at ss. The last
  edge error beyond 20 ps came at 1.41 us at tt and 1.03 us at ff. At ss
  the error was still 165 ps at 1.6 us, the run's end. There was no cycle
  slip and the lock flag was set over the last 1 us at all three corners.
- Cause: the figure is the loop bench's. The bench's reference follows the
  feedback's start-up edges, then leads the first steady feedback edge by
  50 ps, and the datasheet named neither condition.
- Fix: the row is named for the bench's 50 ps start (feedback late, the
  reference following the feedback's start-up). The preset-mode paragraph
  says that from a start whose phase error is as it comes, vctrl leaves the
  window and the loop settles far more slowly. No design change; no row of
  the specification bears on it.
