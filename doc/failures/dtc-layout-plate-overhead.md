# dtc layout: a fixed wiring load on every bit's plate bent the extracted DTC

- Seen: the drawn DTC's extraction, every code at tt (`signoff sim
  signoff/rafin.toml dtc --corner tt --samples 0 --at dtc_every=1`, the
  extracted block folded into 72 instances, 2026-12-22 07:11-07:16 UTC):
  INL 2.73 ps about C0 (the schematic's 0.20), DNL 5.07 ps, not monotonic:
  the steps into bits 5, 6 and 7 were -0.12, -1.36 and -3.07 ps against a
  2.35 ps median step. Two mismatch samples on it (8 switch instances a
  bit) stepped back at codes 64, 128 and 192 by up to -2.5 ps. No row had
  read the extracted DTC's INL before: the drawn block's configuration
  judges its range only.
- Cause: each bit's weight, fitted by least squares over the 256 codes, was
  2.59, 2.27, 2.12, 2.08, 2.04, 2.03, 2.01, 2.00 ps a unit from bit 0 to bit
  7: a fixed load of some 0.3 units a bit. The extraction gives each plate
  net p0..p3 about 1.1-1.2 fF to vss (p7 12.1 fF, about 0.09 fF a unit
  beyond that): the via stack to TopMetal1, the strap and the plate bus's
  segment, which a bit has whatever its size.
- Fix: bits 1-7's MIMs grown (bit 0 stays at the kit's least MIM area) so
  that each bit weighs 2^k times bit 7's unit on the extraction, from the
  fitted weights, in two rounds (every code at tt, range 0 with the range
  legs drawn, the deck run by hand on each new extraction, 2026-12-22
  07:17-07:37 UTC): sides 1.145, 1.735, 2.560, 3.695, 5.305, 7.565, 10.780,
  15.285 um (from 1.145 ... 13.435). The extracted DTC then reads INL 0.88
  ps about C0 at a 3.01 ps LSB, DNL 1.39 ps, monotonic (least step 1.62 ps),
  bits 1-7 within 0.9 % of bit 7's unit and bit 0 6.8 % heavier (0.2 ps);
  the range at r = 0 grew from 632 to 765 ps at tt, and the block from
  207.9 x 27.75 to 207.9 x 29.59 um.
- Then, with the switches 1 um and I3 8 / 4 um for the bow at the picked
  range (failure note dtc-range-bow), the weights moved again (bit 0 2.49,
  bits 1-6 0.2-3.5 % heavier than bit 7's unit, the step from 127 to 128
  -0.25 ps at r = 0, tt): two more rounds (2026-12-22 07:58-08:08 UTC) gave
  sides 1.145, 1.685, 2.510, 3.660, 5.280, 7.545, 10.765, 15.285 um and at
  tt, r = 0 an INL of 1.05 ps about C0 at a 2.27 ps LSB, monotonic (least
  step 0.71 ps). At the picked ranges of the five corners the step from
  127 to 128 still read 0.94 / 1.43 / 0.34 / 1.51 / 0.42 ps (tt / ss / ff /
  ss_cold / ff_hot, LSB 1.52-1.60 ps; the wiring weighs relatively more
  where the MIM is thinner), and 2 of the first 12 mismatch samples at tt
  stepped back there by 0.18 and 0.30 ps: bit 7's side went to 15.310 um
  (about 1 ps more at r = 0, tt).
