# pfd and cp benches: ideal source on the pump output stopped the transient

- Seen: pfd_tb_deadzone with the pump's output tied straight to a voltage source stopped at 25 ns with "Timestep too small ... trouble with node vout#branch" for phase offsets of +-5 ps (tt).
- Cause: at nearly coincident ref and fb edges, the pump's switch charges flow straight into the ideal source's branch current, and the Newton iteration at the breakpoints did not converge.
- Fix: 1 ohm in series with the source (the output moves by < 0.4 mV); the runs complete.
