# loop: 11.1 ppm at ss with the pump table's reset code

- Seen: the loop bench at ss in CI run CI11 (7da53fa, 2026-12-20 from 19:57 UTC, schematic) read a mean LO frequency 11.08 ppm off 28.7 x 125 MHz over the last 1 us, against at most 10 (tt 7.81, ff 6.11). CI10 (3ab94e1) read 1.80 ppm at ss with the pump at code 7; CI11 takes the register table's reset code for band 11, code 5 (150 uA; the pump's reference is now a bandgap, so Icp at ss is also some 14 % lower at a given code: 179.5 against 209.3 uA at code 7, cp bench). The LMS there reached 2 % of its end only 1.128 us into the run (lms_settle_us), inside the 1 us window, and the trim moved from 27 to 29 in the window; the edge error settled to 20 ps within 0.242 us.
- Cause: not isolated. Candidates: the closed loop's slow tail (the lower bandwidth at code 5 in band 11) reaching into the window, or the DTC gain's and the trim's late moves, each of which shifts the feedback's mean phase while the window runs.
- Fix: open (signoff/pending, rafin:spec:lock): first isolate it from the run's own logs (the edge errors' drift against the gain log), then the settling time before the window, or the trim held through acquisition (see the failure note on the trim in the loop).
