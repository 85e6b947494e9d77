# dtc: INL above 2 ps in some mismatch samples

- Seen: the dtc_inl row's 16 mismatch samples at tt (CI's `signoff run`, schematic) gave INL over the 282 ps span from 1.15 to 2.51 ps; samples 7, 9 and 12 read 2.25, 2.16 and 2.51 ps against the 2 ps asked, and samples 2, 4, 10 and 12 are not monotonic. The nominal run reads 1.42 ps.
- Cause (not isolated yet, most likely): each bit's switches and gate drivers are one instance with m = 2^k, and the kit draws a device's mismatch (a 2 nm length deviation and a threshold shift) once per instance, so all 64 units of bit 6 move together; the nominal bow of 1.4 ps (the low codes' steps are 4 % short) leaves only about 0.6 ps for that, and bit 6's step at code 64 sits inside the span at tt.
- Fix: open (signoff/pending, rafin:spec:dtc_inl). The candidates: bits 5 to 7 as several instances each (so their deviations average), and a straighter nominal curve, which leaves more of the 2 ps to mismatch.
- 2026-12-21, the INL read over the 282 ps about the mid code C0 = 128 where the centred code works (CI run CI14, 3fd0944, tt, schematic): 0.46 to 2.26 ps over the 16 samples, 2 above 2 ps, nominal 0.20 ps (1.38 over codes 0..123); the five samples that are not monotonic (2, 4, 10, 12, 15) all step back at the carry into bit 7, codes 127 to 128, which now sits in the middle of the span. Still open: the bits as several instances.
