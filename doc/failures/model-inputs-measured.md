# model: inputs measured instead of typed in

- Seen: several of the model bench's inputs were typed in: the DTC's and the PFD's time noise (200 and 100 fs rms a reference edge), the coil's 4 nH, a 20u/1u device standing in for the VCO's tail diode (4u/0.5u as built) on the bias's VCO reference in the pump decks, the pushing gains read 0.5-1.6 ns after each step, the tail's noise added at outp and outn as if independent, and rj_frac left out the DTC's residual (fractional and integer jitter read alike: 0.379 / 0.375 ps at tt in CI run CI10). The noise sources were summed in the bench, untested.
- Fix (benches/model_tb.py, rafin.model): the DTC's and PFD's time noise by .noise at their switching points (frozen_edge_noise: one transient gives each stage's crossing of vdd/2, a .noise deck holds every gate node at its value there and reads each stage's short-circuit current noise and current; the white part as the noise charge over the ramp, S_w t_w / (2 I^2) an edge, the flicker as a slow change of the ramp's current, (t_w / I)^2 S_fl(f)); the coil's differential inductance from an AC run of rafin_coil at 100 MHz; rafin_vco's tail diode read from the netlist; each pushing level held 4 ns and read over its last 1.5 ns; a second .noise of the sum of the currents into outp and outn at each phase, so that rafin.model.vco_phase_noise sums the two nodes with their correlation; rj_frac adds the spur lines of the DTC's edge errors that fall in 10 kHz-30 MHz (rafin.model.spur_jitter_rms); the sum of the sources in rafin.model.phase_noise_sum, with known-answer tests.
- Figures, typed / measured (model bench, schematic, tt and ss, 2026-12-20 17:45-17:55 UTC): DTC time noise 200 / 314 fs (tt, code 60; the loaded node 275 fs of it), 422 fs (ss); PFD 100 / 293 fs (tt), 453 fs (ss); coil 4 / 3.9988 nH; df/dItail -0.260 / -0.291 MHz/uA (tt), -0.260 / -0.149 (ss); df/dVdd -111.8 / -121.0 MHz/V (tt); the free-running VCO's L(100 kHz) -92.08 dBc/Hz with the nodes independent, -94.67 with their correlation (the pair's flicker is differential and reaches the phase only through the ISF's asymmetry; the tail's is common), L(10 MHz) -136.15 / -136.03.
- Still moving: at ss the tail-current pushing has not settled at 4 ns (read from the same run over 1.5-2.5, 2.5-4.0 and 3.2-4.0 ns after the step: -0.214, -0.149, -0.136 MHz/uA; tt -0.290, -0.291, -0.289); df/dVdd is settled at both (within 1 %). It sets the bias-pushing jitter only (0.14 ps of rj_frac's 0.54 at ss); a longer hold is open.
- Seen on the way: the flicker of the stages first entered as the white part's formula at each frequency, which overstates a slow current's effect by 1 / (t_w fref) (36x in PSD at the DTC's loaded node); rj_frac read 1.008 ps at tt on that run (17:14-17:23 UTC), 0.571 ps with the slow-change formula.
- Tests: every pytest.approx and np.allclose on a physical quantity in the model, plant and measure tests now has an explicit tolerance (the default abs of 1e-12 and atol of 1e-8 accept any value of seconds or coulombs); with them a doubled jitter, a reversed frequency ramp and a pump of the wrong sign each fail (tried on a copy; the test modules say which), and one expectation was found wrong (the pre-charge edge of loop_step_dtc's test, 0.24 against 0.16 ps).
- Run time: the new measurements cost, in ngspice seconds at tt / ss: the divider's short ratio run 101.6 / 87.4, the flop's offset 81.9 / 94.8, the DTC's and PFD's time noise 12.0 / 7.6, the VCO's sum-current noise 5.3 / 6.1 more (its .noise runs doubled), the longer pushing 1.1 / 4.2 more, the coil 0.4 / 0.5; the LMS runs at the spur's worst N and the finer sweep about 60 s of Python. The whole bench: 573 s at tt, 544 s at ss (against 327 and 275 in CI10).
