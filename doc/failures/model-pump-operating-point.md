# model bench: the pump's gain at ss_cold read from a PFD caught in its reset loop

- Seen: at ss_cold the model bench read the PFD-and-pump gain at code 7 as 442.9 uA, its two +-5 ps pairs 18.6 % apart and 161 fC of charge in every cycle at zero offset, and so bw_min 4.41 MHz, PM 32.8 deg and frac_spur -32.0 dBc (`signoff sim signoff/rafin.toml model --corner ss_cold`, 2026-12-19 21:36-21:44 UTC, schematic); at tt, ss, ff and ff_hot the same deck read 224.5, 233.1, 223.7 and 356.9 uA with the pairs within 0.06 %. The pump run's operating point at ss_cold had gone through gmin stepping to up = 1.13 V and dn = 0.79 V with ref and fb low (the pump sourcing 744 uA into its held output at t = 0).
- Cause: at DC with both clocks low the PFD's y nodes are held only by their keepers, so the PFD's reset loop has a solution half-way (both flops partly set, the reset partly on); gmin stepping landed there, the pump's amplifier trimmed the source to that state, and its trim takes microseconds to recover, far longer than the 19 ns run. A .nodeset of the PFD's rest on the whole deck did not help: Newton still failed from it and gmin stepping found the same state. (The saff bench met the same loop: see the note on its pfd runs' operating point.)
- Fix: the pump run's operating point is seeded from two small operating points, as in the saff bench: the PFD alone from a .nodeset of its rest, checked to be at rest, and the pump and bias alone with up, upb, dn, dnb held at that rest by sources; the whole deck then converges from their nodes directly. A run whose PFD is not at rest at its start, or whose two pairs differ by more than 2 %, now fails. At ss_cold the fixed deck reads 139.7 uA, the pairs 0.2 % apart (plain ngspice on the run's deck, 2026-12-19 21:55 UTC).
