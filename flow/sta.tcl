# One corner's timing of the routed sequencer, in its own OpenROAD process: the corner's Liberty
# alone, parasitics extracted by OpenRCX from the routed database, propagated clock, 5% derate.
# Prints `setup_slack_ns = X` and `hold_slack_ns = X`. Env: SEQ_LIB, SEQ_ODB, SEQ_SDC, SEQ_RCX.
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
extract_parasitics -ext_model_file $::env(SEQ_RCX)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3


puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
