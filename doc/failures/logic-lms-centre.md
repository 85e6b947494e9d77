# logic: LMS centred on 1/2 drifts under a constant sign

- Seen: `rtl/tb/tb_lms.sv` (case "offset"), optimum gain, N = 28.7, sign held
  at 1 (an offset between the sense flop's zero and the loop's larger than
  the residual): the update `gain += mu * sign * (residue - 1/2)` moved the
  gain by 30.5 codes in 10000 ticks at mu = 1/16.
- Cause: for a fraction with a short period b the residue takes b values of
  mean 1/2 - 1/(2b) or 1/2 + 1/(2b) (0.45 or 0.55 at 0.7, by how the 20-bit
  word rounds; 0.375 at 0.25), so a constant sign correlates with it.
- Fix: `rafin_lms` centres the residue on its running mean (first-order IIR,
  weight 2^-6, parameter CENTRE_SHIFT; 0 keeps the plain 1/2). In a periodic
  steady state the sum of (residue - mean) is exactly zero: the same run moves
  the gain by 0.00000 code.
- Later: the regressor is now the residue's first difference res - res_prev
  (`rafin_lms`; the running mean and CENTRE_SHIFT are gone), which sums to
  zero over any whole residue period with no mean to track. The same case
  of `tb_lms` ("offset", 10000 ticks at mu = 1/16, sign held at 1) moves the
  gain by 0.032 code, exactly the sum of the rounded updates (Icarus,
  2026-12-21 06:40 UTC).
