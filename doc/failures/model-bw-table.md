# model bench: the pump table's code 7 gives too wide a loop

- Seen: with the register block's reset table (code 7 in every band), the model's closed-loop bandwidth over the 16 bands reads 2.53-3.13 MHz with a least phase margin of 46.4 deg at ss (model bench, schematic blocks, N = 29), against 2 MHz +-30 % and 50 deg. An earlier run at tt with a PFD whose reset had no delay read 4.9-5.8 MHz and 31 deg (its PFD-and-pump gain was 657 uA at code 7, 3.3 times the pump's 200 uA).
- Cause: the filter is sized for 200 uA and 150 MHz/V; the measured PFD-and-pump gain is 243 uA at code 7 at ss (charge per second of edge difference, alternate +-5 ps offsets), R1 and the capacitors move 10 % at the corner, and C3 with the VCO's 0.9 pF of vctrl input is no longer the filter's 0.8 pF.
- Fix: not found. A per-band table cannot hold every corner: at one code the ss loop (105 C) is about 2.2 times as wide as the ss_cold loop (-40 C, 147 uA at code 7 and Kvco 109-132 MHz/V there). The best table over ss, ff and ss_cold, [8, 8, 8, 8, 8, 7, 7, 8, 8, 8, 7, 7, 7, 7, 6, 6], gives 2.72-3.20 MHz at ss, 1.53-2.03 at ff and 1.27-1.52 at ss_cold (model); a pump reference flat over temperature, or a pump code set per corner from the band search, is the way out (not tried).
