# DTC: the curve bowed at the picked range (the first range sizes)

- Seen: with the range legs first sized (I2's PMOS 3.2 um, leg fingers 0.68 um, the switches 0.5 um, I3 4 / 1 um), the dtc bench at the range the logic's rule picks read a nominal INL about C0 of 0.98 ps at tt (r = 8), 1.57 ps at ss (r = 15) and 1.65 ps at ff_hot (r = 1), every 4th code measured (schematic without loads, 2026-12-22 06:57-06:59 UTC). The residuals were smooth bows, upward (convex) at tt and ss and downward (concave) at ff_hot: over codes 32..224, the ends less the middle, +1.0 / +2.2 / -2.5 ps.
- Cause: the pick puts every corner's timed edge at about the same LSB (1.5-1.6 ps), so the slow corners now run node a as fast as the fast corner did with one drive. (1) At ss the weaker switches let the plates lag node a on the fast edges of the low codes (node a's own rise to 0.45 V bowed +2.8 ps there). (2) At ff_hot, I3's delay after node a crosses 0.45 V grew less than linearly with node a's slowness (-3.6 ps of bow against node a's own +1.1 ps). Neither I1's NMOS at 4 um (x1's edge) nor I3's NMOS alone at 2 um moved it by more than 0.2 ps.
- Fix: the switches 1 um (the lag halves: ss +0.4 ps; the unit's LSB 30 % longer, so I2's PMOS and the leg fingers grew by 1.3 too, to 4.5 and 0.95 um), and I3 twice as strong and less skewed (8 / 4 um): ff_hot -1.2 ps, ss +0.5 ps, tt +0.1 ps (first-run decks, schematic without loads, 2026-12-22 07:03-07:09 UTC). The dtc bench then read 0.14-0.87 ps at the five corners at their picks (see the DTC's header for the runs). Still open: ss_cold and ff_hot at 0.8-0.9 ps, not yet well under 1 ps; a larger I3 (12 / 6 um) moved ff_hot only to -1.0 ps.
