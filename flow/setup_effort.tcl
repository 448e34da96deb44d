# How far a step's setup repair reaches (sourced by the floorplan, post-CTS and global-route hooks,
# each after 'set rx_effort STEP'). Each repair works on the worst endpoint only (TNS_END_PERCENT 0):
# with rtl/ at afc127f the stock repair on every violating endpoint spent minutes on the total and
# left the worst slack where the worst endpoint's own passes had put it:
#   floorplan (no wires yet): 762 endpoints, 104 s, -4.66 to -4.34 ns at ss; the worst endpoint
#     alone reached the same -4.34 ns in a few seconds (one thread);
#   cts: -5.56 to -4.61 ns by the 171st of 3024 passes, 446 s on two threads (the total moved from
#     -1166 to -1142 ns in the other passes);
#   grt: -5.50 to -4.95 ns by the 174th of about 3060 passes, 741 s on four threads (CI's run); the
#     worst endpoint alone reached -4.84 ns (two threads, CORE_UTILIZATION 30).
# In the routed run at e777445 (python3 -m benches.flow, four threads) the worst-endpoint repairs
# took 31 s after the tree (-5.61 to -4.62 ns) and 132 s after global routing (-4.81 ns); routed,
# -4.58 ns at ss.
# Hold is repaired after the tree and after global routing as the stock flow does.
# Where the worst setup slack is more than one clk_word period below zero, no sizing or buffering
# closes the path (rx_loop's one-word path: about -53 ns at ss, doc/failures.md): after the tree
# and after global routing the setup margin (SETUP_SLACK_MARGIN) then goes to twice the worst
# slack, so that the step repairs hold alone.
if {![info exists rx_effort] || $rx_effort ni {floorplan cts grt}} {
  error "setup_effort.tcl: rx_effort is '[expr {[info exists rx_effort] ? $rx_effort : {}}]', not floorplan, cts or grt"
}
set rx_period [get_property [get_clocks clk_word] period]
set rx_wns [sta::worst_slack -max]
if {$rx_wns < -$rx_period && $rx_effort ne "floorplan"} {
  set ::env(SETUP_SLACK_MARGIN) [format %.1f [expr {floor(2.0 * $rx_wns)}]]
  puts "rx_logic: worst setup slack [format %.2f $rx_wns] ns, beyond one clk_word period: setup margin $::env(SETUP_SLACK_MARGIN) ns, hold repair only"
} else {
  set ::env(TNS_END_PERCENT) 0
  puts "rx_logic: worst setup slack [format %.2f $rx_wns] ns: setup repair on the worst endpoint only"
}
