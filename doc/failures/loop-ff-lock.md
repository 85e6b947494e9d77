# loop: the fast corner settles to 14.5 ppm

- Seen: the loop bench at ff (1.26 V, -40 C, fast passives, schematic; CI's `signoff run` of 45ac08d) read 14.5 ppm of mean frequency error over the last 1 us against the 10 ppm asked, with the edge error at 14.0 ps and the control voltage at 0.568 V in band 5; a run outside signoff with the same cells before it read 14.2 ppm.
- Cause: not isolated. The open-loop run at the preset was 144 ppm off (Kvco extrapolated from 0.64 and 0.66 V down to 0.575 V), so the loop starts with a larger frequency step than at tt (-5 ppm), and 0.2 us of settling may not be enough for it; the DTC gain preset (187.2 codes from the dtc bench's LSB) has no working LMS behind it, since the flop does not resolve.
- Fix: open (signoff/pending, rafin:spec:lock and corners_loop). The first things to try are a first open-loop run nearer the ff preset, so that Kvco is not extrapolated, and a settling time taken from the loop's measured step response.
