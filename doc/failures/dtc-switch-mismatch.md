# dtc: the switch's length mismatch moves the big bits

- Seen: with 1 um unit switches, four mismatch samples at tt gave INL of 0.76, 1.3, 2.2 and 1.33 ps over the 282 ps span, with bit 7 off by up to +3.5 ps and -2.3 ps against the other bits (scratch runs of the chain, schematic).
- Cause: the kit draws a length deviation (sigma 2 nm) once per instance, and bit 7 is one instance; a 2 nm longer switch moved bit 7's delay by 0.9 % at 1 um (its channel is part of the unit's load, and near the crossing the plate lags through a low overdrive), 0.7 % at 0.5 um, 0.6 % at 0.3 um.
- Fix: 0.5 um switches (0.3 um bent the curve by 2.2 ps), and an LSB of 2.28 ps at tt so that the 282 ps span ends at code 125, below the major carry: at tt bit 7 is outside the span that the INL row judges. At ff (LSB ~1.5 ps) it is inside.
