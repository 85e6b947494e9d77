# vco: the varactor spoilt the tank's Q

- Seen: with the varactor as one 84 um x 0.13 um device of 42 fingers (rfmode=1), the loaded tank's Q fell from 8.0-9.4 to 7.5-8.7 and the tt swing by 8 %; an AC run of the varactor alone gave Q = 7.5-10.7 at 3.6 GHz, and 12 um x 0.5 um gave 6.4-9.3 (small-signal, tt, schematic).
- Cause: the kit's RF model puts a fixed gate access resistance (rgo = 40 ohm) and per-finger parasitics on every device instance, so Q = 1 / (w R C) of a single large varactor is near the coil's own 11; rfmode=0 gives Q near 300 for the same device.
- Fix: the varactor is 11 unit cells (m=11) of one 5.25 um x 0.13 um finger each, each its own RF cell with its own gate contact: Q = 50-100, loaded tank Q 8.1-9.9.
