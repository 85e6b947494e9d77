# rafin_vco: the supply pushes the frequency almost as hard as the control input

- Seen: vco bench, schematic, tt, band 8 at its preset: df/dVdd = -141 MHz/V on the core's supply against Kvco = +168 MHz/V (vctrl 0.647 V); df/dItail = -12.8 MHz/mA. The circuit before the control input's RC gave -134 MHz/V and -11.4 MHz/mA (band 8 at 0.612 V); a design review had estimated -153 MHz/V against +161.
- Cause: the varactors' gates sit at the tank's mean, which is vdd through the coil's centre tap, so their bias Vgs = v(tank) - vvar moves with vdd just as it moves against vctrl; the rest (the pair's and the bank switches' capacitance) adds a little of either sign.
- Fix: none in this cut, by decision: the IP has no reference quieter than its supply (vmid divides vdd and would still push by half), and AC-coupling the varactor gates to a bias of their own puts MIM capacitance in series with them, which costs tuning range and Kvco. The supply has to be quiet instead: at -141 MHz/V, 10 nV/sqrt(Hz) at 1 MHz offset gives -120 dBc/Hz before the loop's suppression. A filtered reference for the varactors is the way out if the regulator cannot meet that.
