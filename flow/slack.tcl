# encoder slack at one corner

set corner $::env(KEEPRAIL_CORNER)
set results $::env(KEEPRAIL_RESULTS)
set reports $::env(KEEPRAIL_REPORTS)

# load the routed block
source $::env(KEEPRAIL_ROOT)/flow/routed.tcl

# write the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins fanout} \
  -digits 4 > $reports/paths_${corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins fanout} \
  -digits 4 > $reports/paths_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_${corner}.rpt

# print the worst of each check
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
