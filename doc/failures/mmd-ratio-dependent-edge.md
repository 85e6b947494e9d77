# mmd: the output edge moved with the ratio

- Seen: at 3.5875 GHz, tt, out's rising edge against the tank's phase came 69.94 ps (ratio 28), 70.81 ps (29) and 69.37 ps (30) after the fin edge's source crossing, modulo a fin period: up to 1.4 ps apart, steady within 0.01 ps for each ratio (sandbox decks of the mmd bench's form, schematic, 50 and 200 time steps a fin period agreeing within 0.01 ps on the differences). A ratio-dependent edge is a fractional spur that the DTC cannot remove.
- Cause: two loads that depend on p sat on the timed path. The p reload's TGs had their gates on z and out, and a TG's gate charge changes with the bit it holds: driving the TGs from two inverters of their own brought 28 and 30 within 0.03 ps, and left 29 1.3 ps late. Then cell 0's flag m0, which set z, also drove the first flop's swallow gate, whose pull-down fires as m0 rises only when p0 = 1.
- Fix: cell 0's modout now comes from a flop of its own (flop R in rafin_div23_tspc, the flag flop's function, clocked by fin), whose output drives only the set NMOS; out's edge is launched by the fin edge E0, at and before which every cell does the same for 28, 29 and 30. A first retiming flop placed in rafin_mmd, fed from cell 0's fout through an inverter (A regenerated), gave 0.07 ps at tt, 3.5875 GHz, but had two inverter delays less set-up, and at ss, 3.8 GHz, its edge moved by 5.5 ps between 28 and 30; with flop R inside the cell it is 0.05 ps there. Launching from a later fin edge (E0 + 1, where cell 0 reads p0) was not used: fin's own edge moved by 0.3 ps there with p0 at ss.
