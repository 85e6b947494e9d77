# loop: 11.1 ppm at ss with the pump table's reset code

- Seen: the loop bench at ss in CI run CI11 (7da53fa, 2026-12-20 from 19:57 UTC, schematic) read a mean LO frequency 11.08 ppm off 28.7 x 125 MHz over the last 1 us, against at most 10 (tt 7.81, ff 6.11). CI10 (3ab94e1) read 1.80 ppm at ss with the pump at code 7; CI11 takes the register table's reset code for band 11, code 5 (150 uA; the pump's reference is now a bandgap, so Icp at ss is also some 14 % lower at a given code: 179.5 against 209.3 uA at code 7, cp bench). The LMS there reached 2 % of its end only 1.128 us into the run (lms_settle_us), inside the 1 us window, and the trim moved from 27 to 29 in the window; the edge error settled to 20 ps within 0.242 us.
- Cause (CI11's edge errors read again, means of 10 edges, one N = 28.7 pattern, over the window): the start error's settling still runs in the window. At ss the mean edge error goes +13.2, +3.6, -3.6, -7.0, -8.5 ps over the first 0.4 us and then back to -4.9 ps at the end, a slow, underdamped tail some 20 ps deep, which the window's mean frequency reads as 11 ppm; at tt it goes -13.8 to -1.0 ps in 0.5 us, at ff -4.5 to 0.4 ps; CI10 at ss went +1.5 to -10.1 and back to -4.4 ps. The gain's late move (81.45 to 81.69 codes over the window, 0.25 ps of mean delay) is far smaller.
- Fix: open (signoff/pending, rafin:spec:lock): more settling before the window (each 0.1 us costs some 200 s of ngspice a corner), a start error that settles faster at the lower pump code, or the window's frequency read on whole settled patterns; none run yet.
- Closed (2026-12-21): the tail came from the DTC's mean delay moving with the LMS's gain (the failure note on the DTC's mean delay); with the code centred on C0 = 128 the loop bench read 0.39 ppm at ss (commit 15b9a0c, 06:27-07:44 UTC, schematic) and 1.94 ppm with the 40-update acquisition gear (6b0932b, 07:39-08:25 UTC), tt 5.74 and 5.69, ff 6.29 and 6.40.
