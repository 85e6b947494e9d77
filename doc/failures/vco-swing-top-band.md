# vco: tank peak above vdd + 0.45 V in the top bands

- Seen: with a 30:1 tail mirror (1.5 mA), the tank peaked at 1.73 V at tt (vdd + 0.53 V) in band 15 at vctrl 0.9 V (benches/vco_tb_tune.py, schematic); band 0 swung 1.36 V differential, band 15 1.90 V.
- Cause: the loaded tank's Rp grows with frequency (coil Q x w x L, and fewer switches on), so the swing rises by 40 % from band 0 to band 15 at a fixed tail current.
- Fix: a 28:1 mirror (1.4 mA) with the heavier buffers' load: peaks now vdd + 0.44 V (tt) and + 0.44 V (ff), while ss band 0 still drives both buffers rail to rail.
