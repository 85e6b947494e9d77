# logic: edge errors read from absolute meas times came out in whole ps

- Seen: the first runs of `tests/cases/loop_behavioural.spice` printed edge
  errors of -2, -1, 0 ps after 2 us, and `set numdgt=12` did not change them.
- Cause: `meas ... when` keeps 7 significant digits of its result; an edge
  time of 2.983460e-06 s carries 1 ps steps, so (t_fb - t_ref) was rounded.
- Fix: each error is one `meas ... trig v(ref) ... td=... targ v(fb) ... td=...`,
  a difference computed in double precision before the 7 digits are kept
  (errors now read to 0.001 ps); the absolute time is still taken for the log.
