# saff: a mismatch sample's PFD zero outside the bench's two pfd runs

- Seen: in the saff bench's 16 mismatch samples (tt, schematic), sample 12 stopped: the pump's net charge was +0.47 fC at -3.0 ps and +1.91 fC at +3.0 ps, so the PFD's zero-charge point lay below -3 ps (about -4.3 ps by the line through them) and rafin.sign.line_zero refused to extrapolate; samples 1-11 had run.
- Cause: the PFD's and pump's own mismatch moves their zero by a few ps (samples 1-11: -2.9 to +2.3 ps), more than the +-3 ps that the two runs spanned.
- Fix: pfd_zero in the bench adds up to two runs on the side of the zero, each twice as far out (6, then 12 ps), until the charges change sign; the zero is still interpolated, never extrapolated. Seeds 12-16 were run again with --at saff_first=12.
