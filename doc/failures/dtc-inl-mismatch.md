# dtc: INL above 2 ps and back-steps in some mismatch samples

- Seen: the dtc_inl row's 16 mismatch samples at tt (CI's `signoff run`, schematic) gave INL over the 282 ps span from 1.15 to 2.51 ps; samples 7, 9 and 12 read 2.25, 2.16 and 2.51 ps against the 2 ps asked, and samples 2, 4, 10 and 12 are not monotonic. The nominal run read 1.42 ps.
- Cause: each bit's switches were one instance with m = 2^k, and the kit draws a device's width and length deviations (4 nm, 2 nm) once per instance whatever its m, so all 128 units of bit 7 and all 64 of bit 6 moved together: a 2 nm length deviation moves a bit's delay by ~0.7 to 0.9 %, ~2.6 ps for bit 7, more than an LSB, which is how a sample steps back at code 128; and the nominal bow of 1.42 ps (see dtc-plate-lag-bow) left only ~0.6 ps of the 2 ps for mismatch.
- Fix: the units are grouped into instances of at most 4 (bits 6, 7) or 8 (bits 4, 5) units, each with its own switch, plate and MIM, so a bit's deviations average over 8 to 32 draws (bit 7 ~0.5 ps, bit 6 ~0.35 ps by the same estimate); and the 1 um switches took the nominal INL at tt to 0.22 ps. After the change (`signoff sim signoff/rafin.toml dtc --corner tt --samples 16 -j 1`, schematic; samples 1 to 5 run so far): INL 0.35, 0.81, 0.54, 0.35 ps for samples 1 to 4 (nominal 0.21), all monotonic, smallest step 1.70 ps against an LSB of 2.21 ps. Bit 7 still came out 1.4 and 0.85 ps heavier than bits 0 to 6 in samples 1 and 2, more than the switch groups alone explain (~0.5 ps): the per-bit gate buffers (one instance of m = 2^k each) are the next suspect.
