# rafin_coil: the header's self-resonance was wrong, and its loss did not move with temperature

- Seen: rafin_coil's header gave its pi model "a coil self-resonance near 12 GHz"; the model's 4 nH against its two 40 fF winding capacitors in series (20 fF differential) resonates at 1 / (2 pi sqrt(4 nH * 20 fF)) = 17.8 GHz. Its series resistors were fixed at 4.11 ohm, so the coil kept Q = 11 from -40 to 105 C.
- Cause: the 12 GHz figure belonged to another estimate of the winding capacitance; and the pi model carried no temperature coefficient, while a metal winding's resistance rises with temperature.
- Fix: the header states 17.8 GHz for the model as written; the series resistors carry the kit's TopMetal2 temperature coefficient, TC1 = 3800 ppm/K (SG13G2 Process Specification, section 2.13), so Q = 11 at 3.6 GHz holds at 27 C and runs from 14.8 at -40 C to 8.5 at 105 C.
- Consequence: at ff (-40 C) the higher Q raises the tank's peak to 1.78 V (vco bench, schematic), 0.07 V above the VCO's design aim of vdd + 0.45 V but below the thin oxide's 1.65 V between any two terminals (largest: 1.48 V, varactor gate to source/drain); the vco bench's start-up kick is now scaled with the coil's resistance (see vco-bench-kick-cold).
