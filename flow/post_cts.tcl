# Run by the flow after clock tree synthesis (POST_CTS_TCL; the stock CTS repair is skipped): read the
# constraints again with the tree built, time with the propagated clock, repair setup and hold with the
# flow's own helper and margins, and legalise.
set ::clock_tree_built 1
source $::env(GUASH_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
source $::env(GUASH_ROOT)/flow/pad_tie.tcl
detailed_placement
check_placement -verbose
