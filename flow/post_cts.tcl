# timing repair once the clock tree is built, against the SDC read again
set ::clock_tree_built 1
source $::env(HOLSI_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
# The gated registers load each other flop to flop, with no enable mux between them, so hold
# repair needs more buffers than the default cap of 20 % of the instances.
repair_timing_helper -max_buffer_percent 40
detailed_placement
check_placement -verbose
