# rafin_pfd: a shorter reset raised the detector's gain instead

- Seen: the PFD's shortest up/dn pulse was 226-354 ps over tt, ss and ff (pfd_tb_deadzone, schematic), and in the locked state both pump currents flow for that long each cycle, so the pump's noise reaches the loop in proportion to it. Taking rst straight from the NOR (dropping its two delay inverters, with a faster x clear and y pull-up) brought the pulse to 113 / 157 / 78 ps (tt / ss / ff) with the net charge at zero offset within 0.5 fC, but the charge slope over +-5 ps rose from 0.229 to 0.638 fC/ps at tt (0.630 at ss), and over +-50 ps it was still 0.45 fC/ps: the detector-and-pump gain more than doubled. Intermediate cuts (dev runs of the same bench circuit at tt): 147 ps gave 0.35 fC/ps, 167 ps with a stronger y stack 0.27 fC/ps.
- Cause: with the reset that early, the later flop's y is still falling when its x is cleared, so it is returned from a half-finished swing and its output pulse shrinks faster than the phase error grows (at +20 ps of offset the two pulses differed by 25 ps and their charge by 34 ps of Icp). The pulse has to let the later flop's y and output finish their swing, which the output chain (TG or inverter, then a driver into the pump's 20 fF switch) takes about 100 ps to do.
- Fix: the NOR and both inverters stay, made faster: the NOR split into two half stacks with the inputs' order swapped (so the up and dn paths are mirror images and the trim shrinks to upb's first inverter), 2/4 and 4/8 um inverters, a 4 um clear of x and an 8 um pull-up of y. At tt: shortest pulse 188 ps (226 before), gain 0.241 fC/ps (+5 %), net charge at zero offset 0.10 fC. The 100 ps aimed at is not reached without a faster output chain or a different reset, not tried.
