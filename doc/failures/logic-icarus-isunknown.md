# logic: $isunknown on a wide concatenation misreports in Icarus 13

- Seen: `tb_accum`'s reset check `!$isunknown({p, dtc, res, ...})` inside a
  function returned "unknown" although every bit printed as 0 or 1.
- Cause: Icarus 13 (`iverilog -g2012`) evaluates `$isunknown` wrongly on that
  concatenation of twelve operands; on a single vector it is right.
- Fix: the benches test `(^{...}) !== 1'bx` (the XOR of all bits is x when
  any bit is x or z), and each bench first checks that this test does see
  the flops' x before reset is asserted.
