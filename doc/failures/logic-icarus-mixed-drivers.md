# logic: a pipeline array driven by assign and always_ff fails in Icarus

- Seen: `iverilog -g2012` stopped with "Variable 'res_pipe' cannot be driven by
  a continuous assignment" when rafin_accum had RES_STAGES > 0.
- Cause: element 0 of the pipeline array was an `assign` and the others were
  `always_ff` targets; Icarus refuses two kinds of driver on one variable
  (Verilator and Yosys accept it).
- Fix: each depth is a `generate if`: depth 0 is a plain `assign`, depth n > 0
  an array written only by its `always_ff`, read out through a separate wire.
