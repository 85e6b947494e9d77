# model bench: with pump code 7 in every band the loop is too wide where the pump's reference is high

- Seen: with the register block's reset table (code 7 in every band), the model's closed-loop bandwidth over the 16 bands read 2.36-2.79 MHz at tt, 2.68-2.97 at ss and 2.74-3.82 at ff_hot, against at most 2.6 MHz, and the least phase margin 47.7 deg at ss and 49.5 deg at ff_hot against 50 (model bench, `signoff sim signoff/rafin.toml model --corner C`, 2026-12-19 21:09-21:54 UTC, model on schematic blocks, N = 29); ff read 1.85-2.60 MHz and 55.2 deg and ss_cold 1.71-2.00 MHz and 55.1 deg (22:03 UTC, after the fix of the pump's operating point). CI run CI10 (2026-12-20 15:09-16:04 UTC) read bw_max 2.78 (tt), 2.93 (ss), 3.79 MHz (ff_hot) and phase margin 46.5 (ss), 48.2 deg (ff_hot).
- Cause: the filter is sized for 200 uA and 150 MHz/V, but the PFD-and-pump gain at code 7 was 224.5 uA at tt, 233.1 at ss, 223.7 at ff, 139.7 at ss_cold and 356.9 at ff_hot: the bias block's reference was a beta multiplier's current, PTAT over R and moved by the MOS corner, so Ieff x R1 spanned 1217-2610 uA x kohm (x 2.14) over the five corners; the PFD's delayed reset adds 14-16 % to the gain over the pump's current (the PFD's header), Kvco at 0.6 V spans 120-188 MHz/V over the bands and corners, and R1 and the capacitors move by 10 % with the corner. The bands with the highest Kvco were the widest and had the least margin. No one table held 2 MHz +-30 % at every corner with that reference (the codes nearest 2 MHz were 6-5 at tt, 5-4 at ss, 8-5 at ff, 9-7 at ss_cold, 5-3 at ff_hot).
- Fix: (1) the pump's reference is a current-mode bandgap over rppd, the filter's own resistor type (the bias block's header): icp_ref x R1 (the filter's R1 at the corner) is 77.6-83.0 uA x kohm (+-3.4 %) over the five corners against 56.4-111.6 before (bias bench, 2026-12-20 17:23-17:25 UTC, schematic), and the measured PFD-and-pump gain x R1 at code 6 1448-1740 uA x kohm (x 1.20; Ieff over icp_ref is 18.7-21.0 at code 6 over the corners against 17.5 by the legs, the rest from the PFD's reset pulse); the VCO tail's reference is unchanged. (2) The register table resets to code 6 (175 uA) in bands 0-7 and code 5 (150 uA) in bands 8-15 from the measured Kvco (the register block's comment has the reasons). Model bench, `signoff sim signoff/rafin.toml model --corner C --out build/runs/model_C`, 2026-12-20 17:29-17:59 UTC, model on schematic blocks, N = 29, bw_min-bw_max / least phase margin: tt 1.876-2.151 MHz / 54.4 deg, ss 1.808-2.088 / 53.0, ff 1.892-2.255 / 55.1, ss_cold 1.825-2.109 / 53.4, ff_hot 1.816-2.282 / 54.9: every band within 1.4-2.6 MHz and 50 deg at all five corners, 1.81-2.28 MHz in all.
- What is left: the spread that remains per band (about +-10 % about 2 MHz) is Kvco's own spread over the corners (band 0: 120.1 MHz/V at ff_hot to 154.1 at ss_cold; band 15: 174.2 at ss to 187.7 at ss_cold), the pump gain's +-6 % (the PFD's reset pulse, 181-353 ps over the corners), and the code step (code 5 to 6 is +16 % of current). The model's figures take the pump's codes 5 and 6 measured; no code of the table is scaled.
- Run time: the model bench now measures two pump codes (5 and 6) where it measured one (7): its pump part took 43-54 s of ngspice against 19 s, the bench 293-351 s a corner (run_s; ngspice 230-274 s) against 269-327 s in CI10.
