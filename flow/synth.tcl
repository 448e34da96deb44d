# rx_logic's synthesis (SYNTH_SCRIPT in flow/config.mk): the kit's stock synthesis (FLOW_HOME's
# scripts/synth.tcl), run as it stands, with one change: abc maps onto sky130hd's cells with
# flow/abc_speed.script in place of the stock speed script: choices (dch), then `map` held to
# 2.0 ns at tt (abc's Liberty) on every cone, then &nf on the structure that map left (its
# inverters taken into the cells), buffering and sizing.
# Why: abc maps the flat block with one required time for every output. The stock script's &nf
# takes none (its -D is not read) and recovers area on every cone up to the slowest cone's delay,
# so the adders off that cone became ripples of maj3 cells (worst clk_word slack at ss, synthesis
# alone: -3.63 ns); `map -D` holds every cone to the target instead. &nf on map's structure kept
# that (rtl/ at e682563: -0.885 ns against -2.15 with &nf on the choices alone) in 18,360 cells
# against 21,692 from map alone (2,842 inverters among them). The runs: doc/failures.md.
# The stock arguments for abc (Liberty, dont_use cells, constraints) are made in
# scripts/synth_preamble.tcl; after that file is read, its -script is swapped here.
set rx_abc_script [file join [file dirname [file normalize [info script]]] abc_speed.script]
if {![file exists $rx_abc_script]} { error "flow/synth.tcl: no abc script at $rx_abc_script" }
rename source rx_stock_source
proc source {args} {
  set result [uplevel 1 [list rx_stock_source {*}$args]]
  if {[file tail [lindex $args end]] eq "synth_preamble.tcl" && ![info exists ::rx_abc_swapped]} {
    upvar #0 abc_args abc_args
    set i [lsearch -exact $abc_args -script]
    if {$i < 0} { error "flow/synth.tcl: the stock abc arguments have no -script" }
    lset abc_args [expr {$i + 1}] $::rx_abc_script
    set ::rx_abc_swapped 1
    puts "rx_logic: abc maps with $::rx_abc_script"
  }
  return $result
}
rx_stock_source $::env(SCRIPTS_DIR)/synth.tcl
if {![info exists ::rx_abc_swapped]} { error "flow/synth.tcl: the stock synthesis read no synth_preamble.tcl" }
