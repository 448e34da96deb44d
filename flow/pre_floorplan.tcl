# Before the floorplan's setup repair: how far it reaches (flow/setup_effort.tcl).
set rx_effort worst_only
source [file join [file dirname [info script]] setup_effort.tcl]
