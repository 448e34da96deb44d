# How far a step's setup repair reaches (sourced by the floorplan, post-CTS and global-route hooks,
# each after 'set rx_effort ...'). Where the worst setup slack is more than one clk_word period
# below zero, no sizing or buffering closes the path (rx_loop's one-word path: about -53 ns at ss,
# doc/failures.md), and the stock repair on every violating endpoint ran for minutes:
#   rx_effort worst_only (floorplan): the repair works on the worst endpoint alone (TNS_END_PERCENT
#     0); the sizing along that path is what moves the figure (-63 to -53 ns in the first runs);
#   rx_effort hold_only (after CTS, after global routing): the setup margin (SETUP_SLACK_MARGIN)
#     goes to twice the worst slack, so that the step repairs hold alone; at 10 % of the endpoints
#     these two repairs took 3 of the flow's minutes and gained under 1.5 ns. (Twice: the global
#     route's parasitics, read after this hook, moved the worst slack from -55.9 to -66.1 ns, and a
#     margin 1 ns below the first left 40 endpoints to a repair of 143 s.)
# Otherwise the stock repair runs as it is.
set rx_period [get_property [get_clocks clk_word] period]
set rx_wns [sta::worst_slack -max]
if {$rx_wns >= -$rx_period} {
  puts "rx_logic: worst setup slack [format %.2f $rx_wns] ns: the stock setup repair"
} elseif {$rx_effort eq "worst_only"} {
  set ::env(TNS_END_PERCENT) 0
  puts "rx_logic: worst setup slack [format %.2f $rx_wns] ns, beyond one clk_word period: setup repair on the worst endpoint only"
} elseif {$rx_effort eq "hold_only"} {
  set ::env(SETUP_SLACK_MARGIN) [format %.1f [expr {floor(2.0 * $rx_wns)}]]
  puts "rx_logic: worst setup slack [format %.2f $rx_wns] ns, beyond one clk_word period: setup margin $::env(SETUP_SLACK_MARGIN) ns, hold repair only"
} else {
  error "setup_effort.tcl: rx_effort is '$rx_effort', not worst_only or hold_only"
}
