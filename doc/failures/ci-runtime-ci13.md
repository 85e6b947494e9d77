# CI: the clean-clone run CI13 took 95 minutes

- Seen: `.ci/run` on a clean clone of b6ab298 with an empty HOME (CI run CI13, 2026-12-21 01:06-02:41 UTC) ended SIGNOFF OPEN in 5727 s against the 60 minutes aimed at: the unit tests 77 s, the spec 4195 s, the faults 1444 s. Every loop figure read CI11's to the printed digit (lock 7.814 / 11.077 / 6.114 ppm, qnc 19.41 / 17.20 / 10.24 ps at tt / ss / ff), and the model bench's figures too; only the times moved. The loop bench took 3721-4154 s of ngspice a corner (CI11: 2933-3140 s), its closed run 2.36-2.67 s a closed-loop nanosecond (CI11: 1.97-2.10, CI10: 1.63), its start (the DTC run, seven VCO runs, the operating point, two open-loop runs) 11 minutes (CI11: 6). The vco bench took 217-288 s a corner (CI11: 125-153), the dtc bench's samples 272-361 s (CI11: 232-270). In the fault phase the faulty copy's model bench took 777-863 s at four corners at once and then ff_hot alone (CI11: 334-503 s), 1444 s in all (CI11: 687 s).
- Cause: the run shared the machine. In its first 10 minutes an OpenROAD run of two threads and layout checks ran beside it, later two model runs of a fault study (01:48-01:55 UTC) and, from 02:03 UTC, a loop bench at tt; the same runs on this 8-core machine took 30-100 % longer than in CI11, and the fault phase's model runs, at load 3-4, took 1.6-2.6 times as long as CI11's at a like load, so the cost of a run here moves with more than the load that the machine shows. What the tree sets: the loop bench is about 50 minutes of one core a corner at best (383 MOS of about 12 us of ngspice each a Newton iteration, 4 iterations a point, 102 points a nanosecond at the 10 ps bound, 1.31 us of closed loop after 366 s of start-up runs), and signoff gives each of the two faults half the cores, so the circuit fault's five model corners run in two rounds (four, then one). A larger step bound was tried on the loop deck (2026-12-20 23:05-23:12 UTC, 100 ns of CI11's tt deck, schematic): 12, 14 and 16 ps took 154, 148 and 153 s against 166 s at 10 ps, and the whole bench at 14 ps (tt, ss, ff, 2026-12-20 23:17-00:13 UTC) moved the band at tt and ff by one, read lock 10.70 ppm at tt (against 10) and took 3161-3367 s of ngspice at load 9-12, 2.11-2.26 s a closed-loop ns, no faster than CI11 under its load: taken back. A looser reltol (2e-3) or abstol (1e-10) or vntol (1e-5) gave no fewer Newton iterations on 30 ns of the deck (12297-12430 against 12430).
- Fix: open (signoff/pending, ci_runtime). The model bench is faster (see its failure note); the loop bench is not. What would meet the 60 minutes with a margin: fewer MOS in the loop's blocks, and the open-loop runs before the closed one shortened.
- CI14 (3fd0944, 2026-12-21 08:28-10:13 UTC, both configurations side by side, the synthesizer's on 6 cores): 6312 s; unit tests 127 s, spec 4294 s (the loop 3934-4257 s of ngspice a corner, 2.61-2.84 s a closed-loop ns; top read 15 % of the CPUs' time stolen by the host), faults 1872 s (the circuit fault's five model runs in three rounds of 2 cores, some 11 minutes each). Since: 10 runs at once, so that each of the three faults gets 3 cores (two rounds); not run yet.
- CI15 (5c3ba6d, 2026-12-21 14:52-16:14 UTC, a clean clone, empty HOME, nothing else on the machine, 10 runs of the synthesizer's configuration and 2 of the drawn DTC's at once): 4923 s, exit 0; unit tests 86 s, spec 3755 s (the loop 3337-3724 s of ngspice a corner, 2.08-2.38 s a closed-loop ns; the model bench 561-664 s a corner), faults 1066 s (the circuit fault's five model runs in two rounds, 475-585 s each). The drawn DTC's configuration ended after 1143 s, beside the loops. With nothing else running the loop still cost 2.1-2.4 s a closed-loop ns, against the 1.3 s measured on a quiet machine before: the loop alone is some 55 minutes of this machine today, so the 60 minutes need a cheaper loop, not another schedule.
- A 12 ps step bound in place of 10 ps cut the closed run's time by about a fifth but moved step_match to 24.5-55.7 % (failure note loop-step-bound-12ps); the bench keeps 10 ps.
- CI16 (8256dfd, 2026-12-21 19:57-21:17 UTC, a clean clone, empty HOME, with two more loop runs of ngspice beside it throughout and an OpenROAD run for its first 40 minutes): 4808 s, exit 0; spec 3800 s, faults 883 s; every figure read CI15's.
