# saff: splitting the race devices for mismatch slowed the arbiter past the read time

- Seen: with single 2 um devices in the race (each side's y stack and u pull-up, the arbiter's NMOS), the flop's own zero moved by +1.40 and -0.37 ps in the first two mismatch samples (saff bench, --at saff_samples=16, tt, schematic; the run was stopped after two samples). A cut with each of those devices made of four parallel 1 um instances (twice the width) read the right sign at tt and ss (resolve_ps 0.045 and 0.077 ps), but at ss_cold a run 0.04 ps from the flip point still had q at 0.53 V 1.5 ns after the later edge, when the logic may already read it (the bench's held-decision window), and the bench stopped.
- Cause: the larger devices load the arbiter's nodes an and bn (gates and junctions of four instances on each side), so the pair regenerates more slowly: the near-tie grant came 0.59 ns after the later edge at tt against 0.53 ns with the single devices, and past 1.4 ns at ss_cold.
- Fix: none kept: the cell went back to the single-device arbiter, which decides every near tie within 1.1 ns at ss_cold; its mismatch offset is measured as it is: over 16 samples its own flip point has sigma 1.52 ps (see rafin_saff's header). Averaging the width and length deviations over instances only on the edge catchers (not on the arbiter's nodes) was not tried.
