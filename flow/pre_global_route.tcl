# Before global routing: the conb_1 padding for the step's legalisations, and how far the repair
# after global routing reaches (flow/setup_effort.tcl).
source [file join [file dirname [info script]] pad_conb.tcl]
set rx_effort hold_only
source [file join [file dirname [info script]] setup_effort.tcl]
