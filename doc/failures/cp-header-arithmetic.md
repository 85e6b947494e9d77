# rafin_cp: the header's share of the dummy's drift at the source's gate

- Seen: the header gave x = Cc / (Cc + Cb + Cgs(MP)) as "1/6 ~ 0.18" in one place and "0.17" in another; with Cc = 1 pF, Cb = 4 pF and Cgs(MP) ~ 1 pF it is 1/6 = 0.167.
- Cause: rounding written twice by hand.
- Fix: both places say 0.167. No device changed.
