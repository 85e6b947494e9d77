# model: inputs measured instead of typed in

- Seen: several of the model bench's inputs were typed in: the DTC's and the PFD's time noise (200 and 100 fs rms a reference edge), the coil's 4 nH, a 20u/1u device standing in for the VCO's tail diode (4u/0.5u as built) on the bias's VCO reference in the pump decks, the pushing gains read 0.5-1.6 ns after each step, the tail's noise added at outp and outn as if independent, and rj_frac left out the DTC's residual (fractional and integer jitter read alike: 0.379 / 0.375 ps at tt in CI run CI10). The noise sources were summed in the bench, untested.
- Fix (benches/model_tb.py, rafin.model): the DTC's and PFD's time noise by .noise at their switching points (frozen_edge_noise: one transient gives each stage's crossing of vdd/2, a .noise deck holds every gate node at its value there and reads each stage's short-circuit current noise and current; the white part as the noise charge over the ramp, S_w t_w / (2 I^2) an edge, the flicker as a slow change of the ramp's current, (t_w / I)^2 S_fl(f)); the coil's differential inductance from an AC run of rafin_coil at 100 MHz; rafin_vco's tail diode read from the netlist; each pushing level held 8 ns and read over its last 2 ns; a second .noise of the sum of the currents into outp and outn at each phase, so that rafin.model.vco_phase_noise sums the two nodes with their correlation; rj_frac adds the spur lines of the DTC's edge errors that fall in 10 kHz-30 MHz (rafin.model.spur_jitter_rms); the sum of the sources in rafin.model.phase_noise_sum, with known-answer tests.
- Figures, typed / measured (model bench, schematic, the runs of the failure note on the fractional spur where the silicon shows it, 2026-12-20 18:12-18:43 UTC; tt / ss / ff / ss_cold / ff_hot): DTC time noise 200 / 314, 422, 246, 300, 363 fs (the mid code of a period; at tt the loaded node 275 fs of it); PFD 100 / 293, 453, 205, 339, 295 fs; coil 4 / 3.9988 nH (8.2 ohm); df/dItail, read 0.5-1.6 ns after the step / 6-8 ns after it: -0.280 / -0.297 (tt), -0.277 / -0.108 (ss), -0.301 / -0.350 (ff), -0.270 / -0.676 (ss_cold), -0.201 / -0.374 MHz/uA (ff_hot); df/dVdd -106.4 / -127.0 MHz/V (tt); the free-running VCO's L(100 kHz) at tt -92.08 dBc/Hz with the nodes independent, -94.67 with their correlation (the pair's flicker is differential and reaches the phase only through the ISF's asymmetry; the tail's is common), L(10 MHz) -136.15 / -136.03. rj_frac / rj_int: CI10 0.379 / 0.375 ps (tt), 0.422 / 0.420 (ss); now 0.574 / 0.428 (tt), 0.537 / 0.439 (ss), 0.425 / 0.408 (ff), 0.499 / 0.482 (ff_hot); ss_cold not printed (its divider does not divide).
- Still moving: at ss the tail-current pushing had not settled at 4 ns (-0.214, -0.149, -0.136 MHz/uA read 1.5-2.5, 2.5-4.0 and 3.2-4.0 ns after the step, 17:45 UTC run), so each level is now held 8 ns and read 6-8 ns after the step; the read 5-6 ns after it is printed beside: within 1 % at tt, ff, ss_cold and ff_hot, 5 % at ss (-0.114 against -0.108). It sets the bias-pushing jitter only (0.10 ps of rj_frac's 0.54 at ss).
- Seen on the way: the flicker of the stages first entered as the white part's formula at each frequency, which overstates a slow current's effect by 1 / (t_w fref) (36x in PSD at the DTC's loaded node); rj_frac read 1.008 ps at tt on that run (17:14-17:23 UTC), 0.571 ps with the slow-change formula.
- Tests: every pytest.approx and np.allclose on a physical quantity in the model, plant and measure tests now has an explicit tolerance (the default abs of 1e-12 and atol of 1e-8 accept any value of seconds or coulombs); with them a doubled jitter, a reversed frequency ramp and a pump of the wrong sign each fail (tried on a copy; the test modules say which), and one expectation was found wrong (the pre-charge edge of loop_step_dtc's test, 0.24 against 0.16 ps).
- Run time (ngspice seconds, tt / ss / ff / ss_cold / ff_hot): the divider's short ratio run 101.7 / 88.2 / 84.1 / 96.3 / 107.1, the flop's offset 82.5 / 88.5 / 78.0 / 148.8 / 100.2, the DTC's and PFD's time noise 14.6 / 8.3 / 8.0 / 9.7 / 8.8, the VCO's noise with its sum-current runs 14.4 / 10.4 / 11.5 / 5.2 / 9.1 (7.7 / 6.6 / 5.7 / 2.4 / 4.4 in CI10), the pushing held 8 ns 18.8 / 15.3 / 15.1 / 16.2 / 16.0 (7.1 / 6.0 / 7.0 / 5.7 / 3.5), the coil 0.4-0.5; the LMS runs at the spur's worst N and the finer sweep about 60 s of Python. The whole bench: 570 / 504 / 513 / 555 / 566 s (CI10: 327 / 275 / 315 / 269 / 321 s), two corners at a time on 8 cores.
