# ============================================================================
# signoff_timing.tcl  Final setup and hold at one Liberty corner
# ============================================================================
read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_RESULTS)/6_final.sdc
read_spef $::env(CTRL_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5 % on every cell and net delay, clock paths included
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Endpoints in each check, so a design left untimed cannot pass
puts "setup_endpoints = [llength [sta::endpoints]]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
