# logic: the lock detector locks on a slow frequency error

- Seen: `rtl/tb/tb_lockdet.sv` (case freq), lock_count 16: a divider 1 %
  slow against the reference (8.08 ns a cycle) set lock, and so did 0.1 %.
- Cause: a clean cycle is a phase test (clk_div high at the reference edge,
  one divider cycle counted), whose window is the divider's high time,
  about 2.6 ns. A 1 % error walks 80 ps a cycle, so 33 cycles in a row are
  clean; 0.1 % gives over 300.
- Fix: lock_count's reset value is 64 (0.51 us), above the 33 cycles of a
  1 % error, and a slower drift that does set lock leaves the window later
  and clears it (lol = 1): the bench's 0.1 % case locks after 48 cycles and
  loses lock 93 cycles later. The detector's frequency resolution is the
  window over lock_count cycles (about 0.5 % at 64), written in its header;
  a locked type-II loop has no frequency error, so what it can miss is a
  drift, which the loss of lock then catches.
