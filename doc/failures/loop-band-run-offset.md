# loop: the VCO-alone band runs read the frequency 1400-6200 ppm off the whole loop

- Seen: the loop bench's band runs (rafin_vco with its real loads, an ideal 50 uA tail reference, schematic, blocks of 2026-12-19 08:12) put 28.7 x 125 MHz at 0.589 V in band 8 (tt), 0.594 V in band 11 (ss) and 0.624 V in band 4 (ff); the first open-loop run of the whole loop in that band then read -1688 ppm (tt), +1418 ppm (ss) and -6214 ppm (ff) at its mean control voltage, so that at ff the locked control voltage sits far above the window's middle and a neighbouring band would have been nearer it.
- Cause: not isolated; the likeliest is the tail reference: rafin_bias gives the VCO 49.8, 53.7 and 46.9 uA at tt, ss and ff (bias bench), and the sign of the offsets follows that current (the tank's swing moves the MOS varactor's mean capacitance). The band runs' steps (4 ps) against the loop's (8 ps, 6 ps at ff) move the frequency by under 900 ppm (trapezoidal error).
- Fix: the band runs now take their tail reference from rafin_bias's own operating point at the corner (itail_ref_ua, printed); not yet run through a whole loop. The open-loop runs of the whole deck set the control voltage in any case (their secant), so the offset moves only the band's choice, not the lock.
