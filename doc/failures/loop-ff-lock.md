# loop: the fast corner settles to 14.5 ppm

- Seen: the loop bench at ff (1.26 V, -40 C, fast passives, schematic; CI's `signoff run` of 45ac08d) read 14.5 ppm of mean frequency error over the last 1 us against the 10 ppm asked, with the edge error at 14.0 ps and the control voltage at 0.568 V in band 5; a run outside signoff with the same cells before it read 14.2 ppm.
- Cause: not isolated. The open-loop run at the preset was 144 ppm off (Kvco extrapolated from 0.64 and 0.66 V down to 0.575 V), so the loop starts with a larger frequency step than at tt (-5 ppm), and 0.2 us of settling may not be enough for it; the DTC gain preset (187.2 codes from the dtc bench's LSB) has no working LMS behind it, since the flop does not resolve.
- Fix: the bench no longer takes its presets from the block benches: the band, the control voltage (secant of open-loop runs of the whole deck, up to three, on their mean control voltage, then a run from the closed run's own start) and the DTC gain (a DTC run) are found at the corner, and the closed run starts with the filter charge of the locked state. Not yet confirmed over the row's 1 us window: the shortened runs made so far (0.1 us of settling, 0.1 us window) are dominated by the pump's transient after the start (doc/failures/loop-start-pump-transient.md).
