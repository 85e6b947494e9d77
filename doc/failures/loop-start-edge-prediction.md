# loop: the closed run started 305 ps off instead of 50 ps

- Seen: a shortened run of benches/loop_tb_lock.py at tt (schematic, blocks of 2026-12-19 08:12, 0.1 us of settling and a 0.1 us window) printed phase_error_start_ps = 304.6 where the reference's first steady edge should lead the feedback by 50 ps; the loop then slewed (196 ps of edge error in the window, 1105 ppm) and the settling time could not be read.
- Cause: the feedback edge that the reference leads was interpolated, linearly in the filter's start, between two open-loop runs started at 0.589 and 0.606 V, for a closed run started at 0.670 V, 3.6 times their distance away. The divider's start after the logic's reset counts whole VCO periods, so the edge at 53 ns does not move linearly with the start: it missed by about one VCO period (255 ps). The same runs at ss, where the closed start lay between the two (0.571 and 0.594 V against 0.601 V), started at 48.8 ps.
- Fix: the bench now makes one more open-loop run (open_p) from the closed run's own start; up to the switch-over it is the closed run (same deck, same uic start), so its feedback edges place the reference exactly. Not yet run through a whole loop.
