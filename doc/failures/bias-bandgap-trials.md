# bias block: the bandgap current reference's first trials (amplifier headroom, a latched state, the start-up's overshoot, noise)

The pump's reference became a current-mode bandgap over rppd (I = Vbe/R2 + dVbe/Rpt, see the bias block's header) so that Icp x R1 holds over the corners. Four trials failed on the way; each figure below is schematic, from trial decks run by hand with the corner's signoff header (2026-12-20 17:08-17:30 UTC) unless a bias bench run (`signoff sim signoff/rafin.toml bias --corner C`) is named.

- Seen: with the amplifier's NMOS pair on va and vb themselves (K = 8, 5 uA branches), va - vb read +8.4 mV at -40 C and -2.0 mV at 105 C (tt). Cause: the input common mode is the PNP's Vbe, 0.62-0.84 V, while the output vg sits a PMOS Vsg below vdd (0.50 V at 1.2 V): the pair's drain was 0.075 V above its source, in triode, and the amplifier's gain was about 6. Fix: the amplifier reads taps at 3/4 of R2a and R2b (0.47-0.64 V), which equal each other exactly when va = vb; the pair keeps 0.2 V or more.
- Seen: with the tail mirrored from the beta multiplier (nb) and 2 um / 2 um loads, va - vb still read +3.7 mV at -40 C (tt), the amplifier's gain about 25. Cause: the loads' current follows the beta multiplier (PTAT/R), the core's current does not, so the loads' Vsg differs from the core's by up to 60 mV and the amplifier needs that much input. A tail copied from the core itself (a PMOS on vg into an NMOS diode) brought it to 0.4 mV at every temperature, but a trial of that tail with 15 uA branches settled in a second operating point: vg 0.13 V, x 0.12 V, the output 40 uA, ta - tb = -139 mV (tt; the same at every corner). Cause: when vg is low the copied tail grows, the loads cannot carry it in saturation, x and vg collapse together and hold vg low. Fix: the tail stays on nb, bounded whatever vg does; the price is -2.6 to +2.1 mV between the taps over the five corners (+-2 % of the current), and the loads are sized for the core's current density at tt.
- Seen: with a start-up pull-down of 0.5 um / 0.5 um on vg and Cc = 0.5 pF, the current overshot to 3.1x and settled within 1 % 240 ns (ff_hot) to 432 ns (ss_cold) after en (bias bench deck, 2026-12-20 17:12 UTC), against the sequencer's 64 reference cycles (512 ns) of bias wait. Cause: the pull-down drives vg far below its operating point before st2 falls, and the amplifier then slews vg back with its 5 uA tail. Fix: a weaker pull-down (0.15 um / 1 um) and the bounded tail: 1.3-2.0x overshoot, within 1 % 125-176 ns after en at the five corners (bias bench, 17:23-17:25 UTC). The amplifier's loop, broken at the PMOS gates: 62-74 deg of phase margin, unity gain at 4.5-8.9 MHz.
- Seen: the first bandgap (K = 8, 5 uA branches, output 2x) gave icp_ref a noise of 6.79 pA/rtHz at 1 MHz into the pump's diode, against 3.50 for the beta multiplier (tt, .noise). Cause: the thermal noise of R2a, R2b and of the core PMOS, amplified by the reference's own loop (the branch-b node's impedance over the difference of the two nodes' impedances, about 1.5x); at 5 uA a branch and dVbe = Vt ln 8 the signal across those impedances is small. Fix, in part: K = 24 (dVbe 85 mV) and 10 uA branches with a 1x output: 4.16 pA/rtHz (tt), the pump's output at code 7 81.7 pA/rtHz against 69.9 (+17 %). Matching the old figure would need about 1.5x the branch current again (about +18 uA); left at this (the model's jitter at tt 0.408 ps against 0.379 ps, at most 2.5 at ss).
