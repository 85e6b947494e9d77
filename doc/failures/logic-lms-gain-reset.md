# logic: the DTC gain's reset value was for another DTC

- Seen: the cocotb bench's lock test against the plant with the dtc bench's
  2.28 ps LSB (tt), model: the VCO frequency read at one instant after lock
  was off by -15 ppm (tt) to -41 ppm (ss), with the DTC gain at its reset
  value, 30 % above the optimum (the LMS had not moved it far yet).
- Cause: rafin_lms's and rafin_core's reset gain, 159.3 codes per VCO
  period, was set for a first-cut DTC of 1.75 ps per code; the built DTC's
  LSB is 2.28 ps at tt, so the optimum is 278.7 / 2.28 = 122.2 codes, and a
  gain 30 % off leaves most of the divider's quantization error on the
  control voltage, which moves the instantaneous frequency cycle by cycle.
- Fix: rafin_core's (and rafin_regs') reset gain is 122.2 codes (8008499 in
  Q8.16); the LMS moves it to the corner's optimum. The bench now reads the
  loop's frequency as the mean over 200 reference cycles from the divider's
  edges (the VCO ran 16 + p cycles between two), not at one instant. With
  both changes (made together, not separated): -1.0 ppm at tt, -4.4 at ss,
  +0.9 at ff (model, synthetic curves before the vco runs were copied in).
