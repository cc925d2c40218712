# encoder routed block with its parasitics

# load the block with the Liberty of one corner
set results $::env(KEEPRAIL_RESULTS)
read_db $results/6_final.odb
foreach lib $::env(KEEPRAIL_LIBS) {
  read_liberty $lib
}
read_sdc $::env(KEEPRAIL_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
