# encoder paths at the slow corner

set results $::env(KEEPRAIL_RESULTS)
set out $::env(KEEPRAIL_OUT)

# load the routed block
source $::env(KEEPRAIL_ROOT)/flow/routed.tcl

# write the worst path to each endpoint
set fields {slew cap input_pins fanout}
report_checks -path_delay max -group_path_count 400 -endpoint_path_count 1 -format full_clock_expanded \
  -fields $fields -digits 4 > $out/paths_setup.rpt
report_checks -path_delay min -group_path_count 400 -endpoint_path_count 1 -format full_clock_expanded \
  -fields $fields -digits 4 > $out/paths_hold.rpt
