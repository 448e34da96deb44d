# Before global routing: the conb_1 padding for the step's legalisations, the layers' capacities
# (flow/fastroute.tcl, read again here: the floorplan stores its own reading in the design, and the
# global router used that one), and how far the repair after global routing reaches
# (flow/setup_effort.tcl).
source [file join [file dirname [info script]] pad_conb.tcl]
source [file join [file dirname [info script]] fastroute.tcl]
set rx_effort grt
source [file join [file dirname [info script]] setup_effort.tcl]
