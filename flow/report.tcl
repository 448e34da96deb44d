# rx_logic's routed report, read by benches/flow.py. Run by flow/rx_logic.sh after the flow's last
# step: the final layout (6_final.odb) with OpenRCX's parasitics (6_final.spef), both Liberty
# corners, and the committed SDC read again with the tree built (its port delays count from the
# mean clock arrival, as in the flow after CTS). Environment: RESULTS_DIR, RX_SDC, RX_REPORT,
# RX_SLOW_LIB, RX_FAST_LIB, PLATFORM_DIR.
#
# The report (RX_REPORT) holds, each under its '== ' header:
#   design      cells, cell_area_um2, core_area_um2, diodes (standard cells: fill, taps and decaps aside)
#   corner C    setup_wns_ns, hold_wns_ns, setup_tns_ns, clk_word_insertion_ns (the tree's mean
#               arrival at the registers: the DAC's ckd4 budget, doc/interfaces.md), then 'setup_path START END SLACK' and
#               'hold_path START END SLACK' lines, the worst first (up to 5 a path group), then one
#               'max_delay_path NAME START END SLACK' line for each of the SDC's named maximum delays
#               (rx_max_delay_paths: rx_snap's held data), its worst path ('- - none' if it has none)
#   antennas    antenna_nets, antenna_pins (check_antennas on the routed nets)
#   end         written last, so a cut report is seen as one
# The worst path of each corner in full goes to RX_REPORT's folder as rx_logic_paths_C.rpt.

foreach var {RESULTS_DIR RX_SDC RX_REPORT RX_SLOW_LIB RX_FAST_LIB PLATFORM_DIR} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "report.tcl: $var is not set" }
}
set corners {slow fast}
define_corners {*}$corners
read_liberty -corner slow $::env(RX_SLOW_LIB)
read_liberty -corner fast $::env(RX_FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set spef $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef]} { error "report.tcl: no parasitics at $spef" }
read_spef $spef

# The SDC after the tree, as the flow read it from CTS on; the SPEF read again after its set_load.
set ::clock_tree_built 1
source $::env(RX_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

set out [open $::env(RX_REPORT) w]
proc put {line} { puts $::out $line }
proc pin_name {pin} { return [get_full_name $pin] }
proc ns {t} { return [format %.4f $t] }

# --- design: cells and area ---------------------------------------------------------------------
set block [ord::get_db_block]
set cells 0
set diodes 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if {$type in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
  set name [$master getName]
  if {[string match *decap* $name] || [string match *fill* $name] || [string match *tapvpwrvgnd* $name]} continue
  if {$type eq "CORE_ANTENNACELL" || [string match *diode* $name]} { incr diodes; continue }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
put "== design"
put "cells $cells"
put "cell_area_um2 [format %.1f $area]"
put "core_area_um2 [format %.1f $core_area]"
put "diodes $diodes"

# --- timing at each corner ---------------------------------------------------------------------
foreach corner $corners {
  put "== corner $corner"
  put "setup_wns_ns [ns [sta::worst_slack -scene $corner -max]]"
  put "hold_wns_ns [ns [sta::worst_slack -scene $corner -min]]"
  put "setup_tns_ns [ns [sta::total_negative_slack -scene $corner -max]]"
  put "clk_word_insertion_ns [ns [mean_clock_arrival clk_word $corner]]"
  foreach {kind delay} {setup max hold min} {
    foreach path_end [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 5 -sort_by_slack] {
      set start [pin_name [get_property $path_end startpoint]]
      set end [pin_name [get_property $path_end endpoint]]
      put "${kind}_path $start $end [ns [get_property $path_end slack]]"
    }
  }
  if {![info exists ::rx_max_delay_paths] || [llength $::rx_max_delay_paths] == 0} {
    error "report.tcl: the SDC names no maximum delay (rx_max_delay_paths)"
  }
  foreach named $::rx_max_delay_paths {
    lassign $named name from to limit
    set worst [lindex [find_timing_paths -from $from -to $to -path_delay max -scenes $corner -sort_by_slack] 0]
    if {$worst eq ""} {
      put "max_delay_path $name - - none"
    } else {
      put "max_delay_path $name [pin_name [get_property $worst startpoint]] [pin_name [get_property $worst endpoint]] [ns [get_property $worst slack]]"
    }
  }
  set dir [file dirname $::env(RX_REPORT)]
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -fields {fanout cap slew} \
    -digits 3 > $dir/rx_logic_paths_$corner.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -fields {fanout cap slew} \
    -digits 3 >> $dir/rx_logic_paths_$corner.rpt
}

# --- antennas on the routed nets -----------------------------------------------------------------
set dir [file dirname $::env(RX_REPORT)]
check_antennas -report_file $dir/rx_logic_antennas.rpt
put "== antennas"
put "antenna_nets [ant::antenna_violation_count]"
close $out
set out [open $::env(RX_REPORT) a]
put "== end"
close $out
puts "report.tcl: wrote $::env(RX_REPORT)"
