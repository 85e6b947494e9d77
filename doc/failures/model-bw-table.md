# model bench: with pump code 7 in every band the loop is too wide where the pump's reference is high

- Seen: with the register block's reset table (code 7 in every band), the model's closed-loop bandwidth over the 16 bands reads 2.36-2.79 MHz at tt, 2.68-2.97 at ss and 2.74-3.82 at ff_hot, against at most 2.6 MHz, and the least phase margin 47.7 deg at ss and 49.5 deg at ff_hot against 50 (model bench, `signoff sim signoff/rafin.toml model --corner C`, 2026-12-19 21:09-21:54 UTC, model on schematic blocks, N = 29); ff reads 1.85-2.60 MHz and 55.2 deg and ss_cold 1.71-2.00 MHz and 55.1 deg (22:03 UTC, after the fix of the pump's operating point), within both rows. (The second pass's blocks, 8427b23, gave 2.53-3.13 MHz and 46.4 deg at ss with the same table.)
- Cause: the filter is sized for 200 uA and 150 MHz/V, but the PFD-and-pump gain at code 7 is 224.5 uA at tt, 233.1 at ss, 223.7 at ff, 139.7 at ss_cold and 356.9 at ff_hot (the bias block's reference is PTAT over R: it rises with temperature), the PFD's delayed reset adds 14-16 % to the gain over the pump's current (the PFD's header, pfd bench), Kvco at 0.6 V spans 121-188 MHz/V over the bands and corners, and R1 and the capacitors move by 10 % with the corner. The bands with the highest Kvco are the widest and have the least margin.
- Fix: not found. The codes that put each band nearest 2 MHz differ by corner (tt: 6 or 5, ss: 5 or 4, ff: 8 to 5, ss_cold: 8 or 7, ff_hot: 5 to 3; the model bench's note, codes other than 7 scaled by the legs' design ratio), so no one table holds 2 MHz +-30 % at every corner with this reference; a pump reference flat over temperature, or a pump code set per corner (for example from the band search's count of the VCO's frequency), is the way out (not tried).
