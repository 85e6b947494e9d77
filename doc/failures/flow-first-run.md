# flow: the routed logic misses setup by 6.1 ns at the slow corner

- Seen: the first whole run of the flow bench (`signoff sim
  signoff/rafin.toml flow`, 2026-12-21 12:51-13:31 UTC for the flow itself;
  its timing and DRC read again by `python3 flow/run_flow.py --checks` on
  that run's results from 13:32 UTC, and its LVS run by hand with the
  bench's command, after the bench had stopped at an over-strict
  parasitics check, see below). Routed with no violation; worst
  setup slack -6.109 ns at slow (total -268.2 ns), -1.738 ns at fast, with
  the 5 % derate and the flow's extracted parasitics; hold met (worst 0.058
  ns at fast). Worst path of each family, slow corner (fast in brackets),
  start -> end, slack in ns (one OpenROAD session a corner on the same
  database, parasitics and SDC, report_checks -format summary):
  - the LMS update from the sign: sign -> u_lms.gain[0]/D, -6.109 (-1.738)
  - the trim from the sign: sign -> u_trim.sb[0]/D, -3.915 (-0.845)
  - a static word into the DTC code: u_regs.iir_shift[2]/Q ->
    u_accum.dtc[4]/D, -2.774 (+3.253), against the crossings' one-period
    bound
  - the DTC product: u_accum.acc_q[10]/Q -> u_accum.dtc[4]/D, -2.443
    (+3.425)
  - the IIR smoother: u_regs.iir_shift[2]/Q -> u_lms.smooth[29]/D, -2.138;
    u_lms.gain[0]/Q -> u_lms.smooth[30]/D, -1.915 (+3.5)
  - the Gray decode into the sequencer: g2[11]/Q -> u_seq.state[1]/D,
    -0.294 (+4.279)
  - the register read: cfg_addr[2] -> cfg_rdata[6], -0.138 (+1.411)
  - the lock detector: g2[11]/Q -> u_lockdet.lol/D, -0.104 (+4.350)
  - met: dtc[*] +2.823, p[*] +2.148 (the ports towards the DTC and the
    divider).
- Cause: the logic's long combinational paths, as written in the RTL, at a
  7.5 ns clock on the kit's slow Liberty (1.08 V, 125 C): the LMS's update
  (the sign, or the residue's first difference, through the step's shift,
  the 26-bit add and the clamp into the gain register, in one tick), the
  DTC code's 21 x 25-bit signed product in rafin_accum (residue register to
  dtc register), the IIR smoother's add, the Gray decode of the divider's
  count into the sequencer's compare, and the lock detector's count compare.
  The sign input adds to the LMS and trim paths: it arrives 1.4 ns after clk_div's
  rise and the LMS takes it at the fall 2.65 ns after the rise, so only
  some 1.25 ns of the cycle are left for that path. The flow's repair
  (sizing and buffering, 5 % of the failing end points) moved its own
  two-corner estimate of the worst slack by 0.30 ns after the tree (-6.24 to
  -5.94 ns) and 0.86 ns at global routing (-7.54 to -6.68 ns): these paths
  need fewer logic levels, not bigger cells.
- Fix (not made here; the RTL is unchanged by this run): pipelining of the
  named paths. Register the sign at clk_div's fall and apply it one tick
  later (rafin_lms's contract then moves by one tick, and its residue pair
  with it); split the DTC product over two ticks with RES_STAGES = 1 (the
  pipeline rule of rafin_accum's header, with the divider's timing
  contract); register the smoother's sum before the product; register the
  Gray decode (dcnt) before the sequencer's and the lock detector's
  compares; take the trim's sign from the same registered sign; and
  register cfg_rdata (a read one cycle after the address) or give the bus a
  wider budget. Each change needs the logic bench and the transistor loop run
  again.
- The run also showed (fixed in the bench before its figures were read):
  the flow's extraction leaves the clock tree's 57 dummy loads (clkload*,
  outputs that drive no net) without parasitics, which the bench's first
  parasitics check counted as unannotated drivers; it now leaves those out.
  And with the platform's decap-free fill at 40 % utilisation and 0.55
  density with no cell padding, detailed routing still had 1512 violations
  after two of its iterations (32 minutes); at 30 %, 0.60 and one site of
  padding each side it ended clean after 29.7 minutes.
