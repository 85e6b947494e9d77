# rafin_bias: the core's noise reached the pump and the VCO tail unfiltered

- Seen: `.noise` at 1 MHz (bias_tb_dc, schematic, tt; the pump at code 7 with its down switch on and out held at 0.6 V, a copy of the VCO's tail mirror with the tail held at 0.5 V): 69.5 pA/sqrt(Hz) at the pump's output, 89 % of it from the bias block's devices, and 465 pA/sqrt(Hz) in the tail, 90 % from the bias block against 0.4 % from the tail device itself. The beta-multiplier core (M3 37 %, R1 18 %, M1 11 %, M4 7 %, M2 4 % of the pump's) dominated.
- Cause: the output mirrors M5 and M6 took their gate straight from the core's diode M3, so everything the core's loop makes of its devices' noise passed to both users at full bandwidth.
- Fix: an RC low-pass on the output mirrors' gate (Rf, rppd ~141 kohm; Cf, 4.0 pF cap_cmim to vdd; corner ~0.2 MHz, ten times below the 2 MHz loop), and a switch (Men3) that pulls the filtered gate to vdd when the block is disabled. At 1 MHz: pump 37.8 pA/sqrt(Hz) (bias share 64 %), tail 205 pA/sqrt(Hz) (48 %), tt; the other corners 30-47 and 158-262. What remains is the output mirrors' own noise and the users' input diodes. The price is the start-up: icp_ref within 1 % 3.5-5.5 us after enable over the five corners (18 ns before).
