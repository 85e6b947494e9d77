# mmd: the divider's two benches took 3 to 12 minutes a corner

All runs below: `signoff sim signoff/rafin.toml BENCH --corner C` (BENCH
`mmd` or `mmd_ratio`), schematic, 2026-12-20, one ngspice run at a time on
the shared 8-core machine; start times in UTC, the load average beside
them. The wall time of the same deck moved by up to 1.6x with the machine's
state at the same load (2.8 to 4.6 ms a time point), so the time points of
a run are given too: at the slowest rate on record for these decks (6.1 ms
a point: 693 s at load 8-9 for the mmd bench at tt, 2026-12-19 20:39 UTC)
they give the worst case.

- Seen: the mmd bench took 482 s at tt (11:53, load 1-5; 693 s at load 8-9
  on record), 449 s at ss (12:02, load 5-9) and 385 s at ff (12:53, load
  8.5): 12, 10 and 12 ngspice runs of 6.5 output periods at 50 steps an
  input period, 113k, 94k and 113k time points. The mmd_ratio bench took
  262 s at tt (12:12, load 8.5, 2 runs), 501 s at ss (12:17, load 8.5, 3
  runs) and 192 s at ff (13:02, load 7, 2 runs): 52k, 98k and 52k points.
- Cause, mmd: every point of the eight-point sweep ran at ratio 29, whatever
  the points below had shown, and each run held 2 settling and 4 measured
  output periods and half a period more. Only the first output period after
  the power-up is unsettled (at ss 29.16 input periods at ratio 29, at tt
  29.001); from the second on every period reads the ratio within 1e-4
  input periods.
- Cause, mmd_ratio: the writes were placed at ticks predicted from a first
  run at 28 alone, as if each ratio's high time were 28's plus one input
  period a unit of ratio. At ss the tick of a 29-interval comes 7.6 ps
  before that (its rising edge 10.1 ps late, its high time 17.7 ps short),
  of a 30-interval 2.6-2.9 ps before: the second run's writes missed
  100 +- 5 ps after their ticks, and a third run repeated the whole 234 ns
  on the second run's ticks. Each long run also lasted 30 input periods an
  interval (63 more than the sequence's) and began the sequence 3.5 output
  periods after the power-up.
- Fix, mmd: ratios 28, 29 and 30 at 3.5875 GHz, then a bisection on ratio
  29 over an eight-point grid, 3.5875, 3.70 (the band's top), 3.82 (band
  15's top at ss), 4.0, 4.40 (15 % above it), 5.0, 5.5 and 6.0 GHz: three
  runs, the first at 4.40 GHz; then 28 and 30 at the highest point where 29
  was right (when either is wrong there the bisection goes on below it with
  all three). Each run measures 2 output periods after the first one from
  fin's first rising edge, and its control script follows out edge by edge
  (stop / resume on each vdd/2 crossing): it ends the run at its last
  measured edge, or as soon as an edge is 4 input periods later than one
  output period after the one before it. 8 runs at tt and ff, 6 at ss.
- Fix, mmd_ratio: one run. Its control script pauses the transient just
  after each edge of out, reads the fall's vdd/2 crossing and sets the p
  sources' PWL points (alter) for a write centred 100 ps after it, before
  the write's ramp begins. The sequence starts at the first rising edge two
  output periods after fin's first edge, and the run ends 0.3 ns after the
  rising edge that closes the last write's interval. Every write is still
  checked against the waveform's ticks (100 +- 5 ps): 99.997-100.005 ps on
  average.
- Seen on the way:
  - ngspice's autostop with uic stops at 0 s ("scale vector time ... has
    no data"), so neither bench uses it.
  - A pause on a time (`stop when time > t`) sets a time point at t, which
    moves every later time point: in the mmd bench the changed lateness
    bound moved ratio_err_max at ss from 8.5e-5 to 1.1e-4 input periods.
    The mmd_ratio bench's pauses wait on v(out) alone.
  - The step bound was written with 4 digits (5.575 ps against T/50 =
    5.5749 ps at 3.5875 GHz): the time points then drift against the input
    period by 0.0045 ps a period, and with nothing to put them back (the old
    bench's PWL corners did) the rising edges' phase drifted by 0.02 ps over
    the run (tt, 12:33 UTC). Both benches now write it with 10 digits.
  - Time points forced on the writes' ramp corners, by pauses on their
    times rounded to 1 ps (ngspice's `$&` prints 6 digits), scattered the
    edges of one ratio history by up to 0.011 ps (tt, 12:29 UTC, with the
    4-digit bound); the ramps' corners now fall between time points (a
    50 ps ramp holds nine).
  - With the sequence begun one output period after fin's start, edge 1 sat
    0.008 ps from its later twins at ss (0.002 ps one period later): two
    periods now.
- Check, mmd bench, committed / new (runs of 11:53, 12:02, 12:53 / 13:59,
  14:02, 13:44 UTC):

  | figure | tt | ss | ff |
  | --- | --- | --- | --- |
  | fmax_ghz | 5 / 5 | 3.5875 / 3.5875 | 6 / 6 |
  | fnext_ghz | 5.5 / 5.5 | 3.8 / 3.70 | 0 / 0 |
  | ratio_28, _29, _30 | 28, 29, 30 / 28, 29, 30 | 28, 29, 30 / 28.0001, 29, 30 | 28, 29, 30 / 28, 29, 30 |
  | ratio_err_max | 8.3e-6 / 3.2e-5 | 3.8e-6 / 1.1e-4 | 8.9e-6 / 6.4e-5 |
  | high_ns | 2.63754 / 2.63754 | 2.76542 / 2.76544 | 2.52217 / 2.52217 |
  | low_ns | 5.16733 / 5.16733 | 5.03945 / 5.03943 | 5.2827 / 5.2827 |
  | high_29_ns | 2.91368 / 2.91368 | 3.02643 / 3.02643 | 2.79948 / 2.79949 |
  | high_30_ns | 3.19277 / 3.19277 | 3.32072 / 3.32074 | 3.07766 / 3.07767 |
  | trise_ps | 40.244 / 40.198 | 56.966 / 57.002 | 29.689 / 29.714 |
  | tfall_ps | 72.089 / 72.086 | 101.872 / 101.857 | 53.203 / 53.222 |
  | delay_ps | 216.761 / 216.756 | 331.277 / 331.271 | 157.721 / 157.727 |
  | power_uw | 731.443 / 731.450 | 563.052 / 563.052 | 895.863 / 895.880 |
  | runs | 12 / 8 | 10 / 6 | 12 / 8 |
  | time points | 113k / 41k | 94k / 29k | 113k / 42k |
  | wall s (load) | 482 (1-5) / 150 (1) | 449 (5-9) / 103 (1) | 385 (8.5) / 160 (2) |

  At ss the new grid's 3.70 GHz divides by 31 (3.82: 30), where the old
  sweep had no point between 3.5875 and 3.8 GHz. ratio_28 at ss and
  ratio_err_max are read from the second output period on, which at ss is
  1e-4 input periods long of its ratio (the old bench's own edges at 11.23
  and 19.03 ns are 28.0001 input periods apart); trise moves by up to
  0.046 ps with the edges measured (2 against 4) and the time points.
  At ff_hot (13:53 UTC, load 1.5): 6 GHz right at all three ratios, 8 runs,
  45k points, 165 s. At ss_cold (13:49 UTC) ratio 28 gives no rising edge at
  3.5875 GHz: the bench fails after its first run, in 20 s.
  A sixteen-point grid (3.65, 3.75, 3.92, 4.2, 4.5, 4.75, 5.25 and 5.75 GHz
  added, four bisection runs; 12:48-13:03 UTC, load 7-9) read 5.0 GHz right
  and 5.25 wrong at tt (29 comes out 30), 3.65 right and 3.70 wrong at ss,
  6.0 right at ff, in 166, 142 and 162 s (48k, 44k, 47k points); with the
  figure runs' window one period later, 53k points at tt: over 300 s at
  6.1 ms a point, so the bench keeps eight points.
- Check, mmd_ratio bench, committed / new (runs of 12:12, 12:17, 13:02 /
  14:03, 14:05, 13:46 UTC):

  | figure | tt | ss | ff |
  | --- | --- | --- | --- |
  | ratio_errors | 0 / 0 | 15 / 15 | 0 / 0 |
  | intervals | 26 / 26 | 26 / 26 | 26 / 26 |
  | interval_err_max | 0.006489 / 0.006451 | 0.044055 / 0.044024 | 0.001878 / 0.001877 |
  | runts | 0 / 0 | 0 / 0 | 0 / 0 |
  | edge_spread_ps | 1.8093 / 1.7983 | 12.2847 / 12.2714 | 0.7534 / 0.7527 |
  | edge_spread_fin_ps | 1.8491 / 1.8312 | 10.9336 / 10.8904 | 0.7524 / 0.7518 |
  | delay_fin_ps | 217.057 / 217.055 | 58.595 / 58.592 | 157.386 / 157.385 |
  | write_delay_ps | 101.28 / 99.997 | 100.001 / 100.000 | 101.282 / 99.996 |
  | runs | 2 / 1 | 3 / 1 | 2 / 1 |
  | time points | 52k / 41k | 98k / 41k | 52k / 41k |
  | wall s (load) | 262 (8.5) / 119 (1) | 501 (8.5) / 139 (1) | 192 (7) / 191 (2) |

  (With edge 1 one period earlier, 40k points, it took 111-160 s at load
  4-9, 12:36-13:16 UTC.) The
  intervals at ss that the contract calls wrong are the same 15: the
  interval is off by up to 0.044 input periods (12 ps) with the rising
  edge's ratio history, above the 0.02 tolerance. Edges of one ratio
  history (the intervals before and after them) agree within 0.003 ps in
  each run at tt and ff, old or new; at ss two of them also follow the
  interval before the one before (0.01 ps, in both benches alike). Between
  the two benches an edge's phase differs by -0.003 to +0.013 ps (tt),
  -0.011 to +0.010 ps (ss) and -0.005 to -0.003 ps (ff), the time step's
  part: at 200 steps an input period (the new bench at tt with edge 1 one
  period earlier, 13:17-13:29 UTC, 709 s) every edge comes 0.27-0.28 ps
  earlier and the spread reads 1.8119 ps (1.8453 against fin), within
  0.014 ps of either bench. At ff_hot (13:55 UTC): no wrong interval, spread
  0.822 ps, 178 s. At ss_cold out stops switching after the power-up (fin
  swings 0-1.04 V): the bench fails when its run reaches its bound waiting
  for edge 1 (141 s, 14:08 UTC).
- Still open: the bisection takes the divider to divide right below its
  first wrong grid point and runs no point below 3.5875 GHz (the old sweep
  ran 3.0 GHz, right at tt, ss and ff); a divider wrong only between two
  grid points, or only at some lower frequency, is not seen.
