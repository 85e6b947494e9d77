# model bench: the VCO's impulse sensitivity read off a drifting oscillator

- Seen: kicks of 3 fC on outp (band 8, vctrl 0.6 V, tt, schematic, the second design pass's blocks, 2026-12-19), each phase shift taken from a straight line through the zero crossings of the 1 ns before the kick, extrapolated to the crossings 2 ns after it, gave h = 1.55e12 rad/C at phase 0.06 in one transient and 1.19e12 rad/C at phase 0.05 in another, and kicks of twice the charge differed from the single ones by 11 % of the peak.
- Cause: the oscillator is not at a steady frequency 3 ns after its start. Its zero crossings drift against a fixed period by 50 fs/ns at 3 ns rising to 200 fs/ns at 35 ns (the band's bottom plates settle through 30 kohm, about 6 ns, and vctrl through R3-C3, 12 ns), so the line through the crossings before a kick, extrapolated 3 ns, carried 10-20 fs of error against shifts of 150-300 fs.
- Fix: one least-squares fit of every crossing after 2.5 ns: a smooth drift (a cubic spline with knots every 5 ns) plus one step at each kick, leaving out the 1.5 ns after each kick. The residual is 0.4 fs rms, and twice the charge gives twice the shift within a few % of the peak (benches/model_tb.py, isf_parse).
