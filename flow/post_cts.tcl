# After the clock tree (the flow's own repair is skipped: SKIP_CTS_REPAIR_TIMING = 1). The SDC is
# read again with the tree built, so that its port delays count from the mean clock arrival at the
# registers ('signoff help timing'); then the stock setup and hold repair at both corners (setup as
# far as flow/setup_effort.tcl lets it reach) and a legalisation (pad_conb.tcl's padding holds).
set ::clock_tree_built 1
puts "rx_logic post-CTS: reading $::env(RX_SDC) again with the tree built"
source $::env(RX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
set rx_effort cts
source [file join [file dirname [info script]] setup_effort.tcl]
repair_timing_helper
detailed_placement
check_placement -verbose
