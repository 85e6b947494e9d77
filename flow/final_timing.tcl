# The routed logic's timing at one corner, for flow/run_flow.py:
#   openroad -threads 2 -exit flow/final_timing.tcl
# with RAFIN_CORNER (slow or fast), RAFIN_LIB (that corner's Liberty),
# RAFIN_RESULTS (the flow's results folder) and RAFIN_SDC set. One corner a
# session, so that no clock latency of the other corner enters (the flow
# itself repairs both corners in one session). It reads the final database
# (6_final.odb, after detailed routing and fill), the committed SDC with the
# tree built (propagated clocks, the 5 % derate) and the parasitics that
# the flow's final step extracted from the routed wires with the
# platform's OpenRCX rules (6_final.spef), then prints OpenROAD's own
# reports, each after a marker line that rafin/flow_reports.py reads.
set corner $::env(RAFIN_CORNER)
set results $::env(RAFIN_RESULTS)
read_liberty $::env(RAFIN_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(RAFIN_SDC)
read_spef $results/6_final.spef

puts "== rafin corner $corner"
puts "== rafin parasitics"
report_parasitic_annotation -report_unannotated
puts "== rafin check_setup"
check_setup -verbose
puts "== rafin setup"
report_worst_slack -max -digits 4
report_tns -max -digits 4
puts "== rafin hold"
report_worst_slack -min -digits 4
report_tns -min -digits 4
puts "== rafin setup_paths"
report_checks -path_delay max -group_path_count 300 -endpoint_path_count 1 -unique_paths_to_endpoint -sort_by_slack -format summary -digits 3
puts "== rafin hold_paths"
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -unique_paths_to_endpoint -sort_by_slack -format summary -digits 3
puts "== rafin worst_setup_path"
report_checks -path_delay max -sort_by_slack -format full_clock_expanded -digits 3
puts "== rafin worst_hold_path"
report_checks -path_delay min -sort_by_slack -format full_clock_expanded -digits 3
puts "== rafin area"
report_design_area
puts "== rafin end"
