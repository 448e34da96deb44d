# Before the floorplan's setup repair (flow/setup_effort.tcl). The reset synchronisers' outputs are
# not buffered yet: one flop drives every reset pin of its domain, and their recovery checks read
# -85.67 ns at ss where the data paths read -4.66 ns (rtl/ at afc127f), so the repair spent itself
# on the reset net. This step leaves recovery and removal out of its timing (its own process only);
# the later steps check them on the buffer tree that placement builds.
set ::sta_recovery_removal_checks_enabled 0
set rx_effort floorplan
source [file join [file dirname [info script]] setup_effort.tcl]
