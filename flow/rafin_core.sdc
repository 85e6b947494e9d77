# rafin_core's constraints, for the OpenROAD flow (flow/config.mk) and the
# final timing (flow/final_timing.tcl). Times in ns, loads in pF (the
# ihp-sg13g2 Liberty units). Each number's reason is beside it.
#
# The logic has two clocks (rafin_core's header): the reference clk_ref
# (registers, sequencer, lock detector on its rising edge) and the divider
# output clk_div (accumulator, LMS and trim on its FALLING edge). Its ports
# meet the analog part (rafin_pll: the DTC, the divider, the sign flop,
# the band, pump, filter and bias controls) and the system's register bus.

# The clock period: 125 MHz is 8 ns; the specification's flow row times the
# logic at 7.5 ns. (ABC reads the first clk_period of this file.)
set clk_period 7.5

# clk_ref: the 125 MHz reference, at the row's 7.5 ns.
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# clk_div: the divider output, whose mean period is the reference's once
# locked. Its shortest cycle is 28 VCO periods at 3.70 GHz, 7.57 ns, so the
# same 7.5 ns serves. It rises at 0 and falls after its high time: 2.75 ns
# at ratio 28 and 3.5875 GHz (tt; 2.97 ns at ss), 9.9 input periods, so
# 2.67 ns at 3.70 GHz (rafin_mmd's header); 2.65 ns taken.
set div_high 2.65
create_clock -name clk_div -period $clk_period -waveform [list 0 $div_high] [get_ports clk_div]

# Once the tree is built (POST_CTS_TCL sets ::clock_tree_built before it
# reads this file again, and the final timing does too) the clocks are
# propagated through it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The crossings. The two clocks are asynchronous (the divider's edges move
# against the reference until the loop locks, and by the DTC's delay and
# the fractional pattern after), and every path between them ends in one of
# rafin_core's synchronisers: two flops on each control bit (dtc_en, the
# LMS's run, freeze, gear, integer mode, the trim's hold and load, the
# gear flag back, the snapshot's request and acknowledge), a 12-bit and a
# 6-bit Gray code through two flops (the divider's cycle count, the trim
# code), the snapshot word held while its acknowledge crosses, the clk_div
# sample of the lock detector (three flops), and the static words of the
# register block (frequency word, LMS and trim settings, presets), written
# before a restart and used as they are. So no hold check applies between
# the clocks, and each crossing keeps a bound of one period of 7.5 ns,
# counted without the clock trees' latency: a Gray code's bits then reach
# their first flop within one destination cycle of each other (at most one
# code step between samples), and a static word has settled one cycle after
# it is written.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
# No hold check across the asynchronous crossings above (their bound is
# the max delay).
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# The 5 % derate: cell and net delays 5 % slower on late paths, 5 % faster
# on early paths (data and clock paths both), at every corner.
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Drive and load. Inputs from a buffer of drive 4 (sg13g2_buf_4: a standard
# cell's strong output, like the analog part's rail-to-rail drivers).
# Outputs carry 15 fF: the largest analog input, the DTC's bit-7 gate buffer
# (16 inverters of 0.15 / 0.3 um, about 8 fF), plus 5 fF of estimated wire
# and margin.
set data_inputs [get_ports {rst_n sign cfg_we cfg_addr[*] cfg_wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref clk_div}]
set_load 0.015 [all_outputs]

# ---- ports towards the analog part, on clk_div ------------------------------
# dtc[*]: the DTC code, written at clk_div's fall (rafin_accum's header: no
# code changes while an edge is in the DTC), read by the next rising edge
# of clk_div, which the DTC delays. Setup: every bit's gate buffer (two
# inverters) and switch must have moved before that edge enters the DTC,
# 0.5 ns before clk_div's rise. Hold: the code must not move before the
# present edge has left the DTC, its longest delay 1.2 ns after clk_div's
# rise (0.8-1.2 ns at code 255 over the corners, rafin_mmd's header).
set_output_delay -clock clk_div -max 0.5 [get_ports {dtc[*]}]
set_output_delay -clock clk_div -min -1.2 [get_ports {dtc[*]}]

# p[*]: the divider's ratio, written at clk_div's fall; the divider's
# transmission gates pass it while clk_div is low and its cells read it at
# E0, the input edge that raises clk_div (0.15 ns before clk_div's rise at
# tt, 0.21 ns at ss, rafin_mmd's header) and later. Setup: settled 0.5 ns
# before clk_div's rise (the 0.21 ns and 0.3 ns for the gate and the
# cell's latch to take the bit). Hold: the gates close two inverter
# delays after clk_div rises, so p holds until 0.3 ns after that rise.
set_output_delay -clock clk_div -max 0.5 [get_ports {p[*]}]
set_output_delay -clock clk_div -min -0.3 [get_ports {p[*]}]

# sign: the sense-amplifier flop's q. The flop samples the DTC's output at
# the reference edge, which (locked) meets the DTC-delayed divider edge, so
# q moves after clk_div's rise by the DTC's delay and the flop's own: the
# highest code in use, C0 + gain / 2, about 0.9 ns at ss (the drawn DTC's
# 0.35 ns at code 0 and 3.0 ps a code; 176 codes with the ss gain of some
# 94 codes a period), and the flop's 0.38 ns at tt (about 0.5 ns at ss, an
# estimate): 1.4 ns. The LMS and the trim read it at clk_div's fall, the
# high time of 2.65 ns after the rise, so some 1.25 ns of the cycle are
# left for the logic. Earliest: the DTC's code 0 at ff (0.17 ns) and the
# flop's delay there (about 0.2 ns): 0.35 ns after the rise.
set_input_delay -clock clk_div -max 1.4 [get_ports sign]
set_input_delay -clock clk_div -min 0.35 [get_ports sign]

# The flop's trim nets (saff_sa, saff_sax, saff_sb, and saff_trim for
# observation): levels on MOS capacitors, moved at clk_div's fall at most
# once a tick; a plain output delay of 1 ns before clk_div's next rise
# (the flop's next decision) for the wire and the gates' settling.
set_output_delay -clock clk_div -max 1.0 [get_ports {saff_sa[*] saff_sax saff_sb[*] saff_trim[*]}]
set_output_delay -clock clk_div -min 0.0 [get_ports {saff_sa[*] saff_sax saff_sb[*] saff_trim[*]}]

# ---- ports towards the analog part, on clk_ref ------------------------------
# band, icp, hold, bias_en: levels from the sequencer (the VCO bank through
# 30 kohm, about 6 ns to settle; the pump's legs; the filter's hold; the
# bias enable), none read at a clock edge: a plain output delay of 1 ns for
# the wire to the analog part.
set_output_delay -clock clk_ref -max 1.0 [get_ports {band[*] icp[*] hold bias_en}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {band[*] icp[*] hold bias_en}]

# ---- the system's side, on clk_ref ------------------------------------------
# The register port comes from the system's bus flops on the reference
# clock, and cfg_rdata, lock, lol and band_fail go to its flops: a third of
# the cycle (2.5 ns) outside for their flop and wires, either way. Earliest
# input change 0.2 ns after the edge (a flop's clock-to-output); the
# system's flops take their outputs with no hold margin of their own (0).
set_input_delay -clock clk_ref -max 2.5 [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set_input_delay -clock clk_ref -min 0.2 [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set_output_delay -clock clk_ref -max 2.5 [get_ports {cfg_rdata[*] lock lol band_fail}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {cfg_rdata[*] lock lol band_fail}]

# ---- reset ------------------------------------------------------------------
# rst_n is asynchronous: it clears the two reset synchronisers at once and
# their release is retimed in each domain. It keeps a bound of one period
# to their clear pins, and no hold check (no clock launches it).
set_max_delay $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
