# vco: buffers not rail to rail at the slow corner

- Seen: with two inverter stages (first stage NMOS 1 um / PMOS 2 um), the divider buffer's output swung only 0.18-0.81 V and the LO output 0.25-0.86 V at ss (1.14 V, 105 C), band 15, vctrl 0.9 V (benches/vco_tb_tune.py, schematic).
- Cause: a self-biased inverter sits at its trip point, Vgs = vdd/2 = 0.57 V for both devices at ss, close to threshold; its gain at 3.9 GHz is only gm / (w C) of 2-3, too little for a tank amplitude of 0.2-0.4 V.
- Fix: rafin_divbuf got a third stage (2/4, 2/4, 3/6 um) and a 38 fF coupling capacitor; rafin_obuf a 6/12 um first stage and 75 fF coupling capacitors. Both now reach within 0.05 V of the rails at every corner and band.
