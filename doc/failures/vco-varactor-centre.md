# vco: Kvco four times larger at the top of the control window than at its bottom

- Seen: with a 12 um x 0.5 um varactor, band 8 at tt gained 50 MHz/V between vctrl 0.3 and 0.45 V but 216 MHz/V between 0.75 and 0.9 V (benches/vco_tb_tune.py, schematic); over the 0.45-0.75 V that the loop uses around its preset, Kvco ran from 105 to 200 MHz/V.
- Cause: the varactor's C-V step sits where Vgs = v(tank) - vctrl is near threshold; with the tank's mean at vdd that is vctrl = 0.75 V, not the window's middle (0.6 V).
- Fix: a minimum-length varactor (0.13 um; see vco-varactor-q for its unit cells): the halo implants raise a 0.13 um channel's threshold by about 0.13 V, which moves the step towards the window's middle; Kvco of band 8 at tt now runs 134-176 MHz/V over 0.45-0.75 V. Its larger fixed capacitance replaced part of the fixed MIM capacitor.
