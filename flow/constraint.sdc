# rx_logic's timing constraints (doc/interfaces.md, "rx_logic's timing constraints", gives the budget
# behind each number). Read at every step of the flow; read again after the clock tree, with
# ::clock_tree_built set, so that the port delays count from the tree's mean arrival.
current_design rx_logic

# --- clocks ------------------------------------------------------------------------------------
# clk_word: f_DCO / 8 from clk_div, 6.4 ns at the DCO's 1.25 GHz top; rx_deser takes d_in/e_in on
# both of its edges. pclk: the APB clock, 50 MHz. Unrelated sources: asynchronous to each other.
set word_period 6.4
set pclk_period 20.0
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name pclk     -period $pclk_period [get_ports pclk]

# The divider's edge jitter and the tree's variation beyond the derate.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# 5 % on every cell and net delay, early and late, clock and data paths alike.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# --- drivers and loads -------------------------------------------------------------------------
# Inputs: TSPC demultiplexer outputs, clk_div and the APB master, each through its wire, taken as a
# buf_2 (clocks as a buf_4). Outputs: the largest load each port drives (doc/interfaces.md):
# band/fine 80 fF (the route to dac_reg, whose input is ~1 fF; the figure of the unretimed DAC's
# largest input, kept), the blocks' enables 50 fF, the rest 20 fF.
set data_inputs [get_ports {d_in[*] e_in[*]}]
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set resets      [get_ports {rst_n presetn}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs $apb_inputs $resets]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk_word pclk}]
set_load 0.080 [get_ports {band[*] fine[*]}]
set_load 0.050 [get_ports {en_bias en_rx en_fast en_dco}]
set_load 0.020 [get_ports {boost[*] prdata[*] pready rx_data[*] locked fail}]

# --- port budgets, from the mean clock arrival at the registers -------------------------------
# Before the tree 'at_mean_arrival' gives '-clock NAME'; after it, the register nearest the mean.
source /opt/signoff/sdc.tcl
set at_word [at_mean_arrival clk_word]
set at_pclk [at_mean_arrival pclk]

# d_in/e_in: launched on ckd4 rising, which falls midway between two clk_word edges (clk_word toggles
# on ckd4 falling): at the 1.25 GHz top a ckd4 cycle is 3.2 ns, so the data change 1.6 ns after
# each clk_word edge and hold 1.6 ns past the next one. 0.4 ns either way covers the demultiplexers'
# clk -> q against clk_div's clk -> clk_word and the two wires: valid from 2.0 ns after an edge to
# 1.2 ns after the next. Both edges launch (rx_deser takes bits 0-7 on falling, 8-15 on rising).
set d_max 2.0
set d_min 1.2
set_input_delay {*}$at_word -max $d_max $data_inputs
set_input_delay {*}$at_word -min $d_min $data_inputs
set_input_delay {*}$at_word -clock_fall -add_delay -max $d_max $data_inputs
set_input_delay {*}$at_word -clock_fall -add_delay -min $d_min $data_inputs

# APB: the master's outputs settle within 30 % of pclk and hold 1 ns past its edge; it takes prdata
# and pready with 30 % of the period to its own register, and needs no hold beyond 0. rx_apb's read
# path is combinational from paddr to prdata: it has the middle 40 % (at 40 % each way it missed
# by 0.75 ns at ss).
set_input_delay  {*}$at_pclk -max [expr {0.3 * $pclk_period}] $apb_inputs
set_input_delay  {*}$at_pclk -min 1.0 $apb_inputs
set_output_delay {*}$at_pclk -max [expr {0.3 * $pclk_period}] [get_ports {prdata[*] pready}]
set_output_delay {*}$at_pclk -min 0.0 [get_ports {prdata[*] pready}]

# band/fine: launched on clk_word's falling edge (the loop's last stage) and taken by dac_reg, the
# DAC code's retiming register beside idac10 (cells/dac_reg.spice), on ckd4's next rising edge, a
# quarter word later (ckd4 rises midway between two clk_word edges: clk_word toggles on ckd4's falling
# edge). From the falling edge, as the registers see it, the code has that quarter word (1.6 ns at the
# 1.25 GHz top) less dac_reg's setup, dac_setup (0.1 ns; benches/blocks/dac_reg.sp measures its
# flops' setup under 30 ps at tt, ss and ff): an output delay of 0.75 of a word plus dac_setup from
# the falling edge. A code launched on a rising edge would have a quarter word less than nothing, and
# fails. Counting from the mean clock arrival asks of the DAC that ckd4 reach its register no earlier
# than clk_word reaches rx_logic's registers (the tree's insertion and clk_word's wire from clk_div:
# doc/interfaces.md). Hold: the code must not change before the falling edge that launches it.
set dac_setup 0.1
set_output_delay {*}$at_word -clock_fall -max [expr {0.75 * $word_period + $dac_setup}] [get_ports {band[*] fine[*]}]
set_output_delay {*}$at_word -clock_fall -min 0.0 [get_ports {band[*] fine[*]}]
# rx_data and locked: the word and the lock flag for the chip's logic on clk_word, half a word each.
set_output_delay {*}$at_word -max [expr {0.5 * $word_period}] [get_ports {rx_data[*] locked}]
set_output_delay {*}$at_word -min 0.0 [get_ports {rx_data[*] locked}]
# boost and the enables (from the APB registers and the sequencer, pclk) set switches, bias and the
# DCO's enable: static levels that change every few microseconds at most. Half a pclk period each.
set_output_delay {*}$at_pclk -max [expr {0.5 * $pclk_period}] [get_ports {boost[*] en_bias en_rx en_fast en_dco fail}]
set_output_delay {*}$at_pclk -min 0.0 [get_ports {boost[*] en_bias en_rx en_fast en_dco fail}]

# Resets: asynchronous, active low, each into its domain's two-flop reset synchroniser
# (rx_rst_sync), which releases it on its own clock. The raw reset's wire keeps a bound of one
# period of its domain; its hold against the clock is no check (the synchroniser takes it).
set_input_delay 0.0 -clock clk_word [get_ports rst_n]
set_input_delay 0.0 -clock pclk     [get_ports presetn]
# The bound on the raw resets' wires: the clock's latency is no part of it (asynchronous input).
set_max_delay $word_period -ignore_clock_latency -from [get_ports rst_n]
set_max_delay $pclk_period -ignore_clock_latency -from [get_ports presetn]
# No hold check on an asynchronous input: the synchroniser's first stage takes it at any time.
set_false_path -hold -from [get_ports {rst_n presetn}]

# --- crossings between clk_word and pclk (unrelated sources) ----------------------------------
# No clock groups: every path between the two clocks is timed at their edges unless it is one of
# the crossings below, so that a crossing left out shows in the report as a failing path.
# rx_find: the cells of a pattern, never none (a renamed instance stops the SDC, not the check).
proc rx_find {kind pattern} {
  set found [get_$kind -quiet $pattern]
  if {[llength $found] == 0} { error "constraint.sdc: no $kind match '$pattern'" }
  return $found
}
# Levels, into each rx_sync2's first flop (u_s_*: rx_logic's; u_req_sync, u_ack_sync: rx_snap's):
# taken at any time, two flops deep; no path into them is timed from the other clock.
set sync_first [concat [rx_find pins {u_s_*.meta*/D}] [rx_find pins {*_sync.meta*/D}]]
set_false_path -from [get_clocks clk_word] -to $sync_first
set_false_path -from [get_clocks pclk] -to $sync_first
# rx_snap's held data (V5): the hold register is loaded a request round before the destination
# copies it, and stays put until the acknowledge returns, so its bits need only reach the
# destination's register within one destination period, whatever the two clocks' phase (no clock
# latency on either side, no hold check). The routed report names each of these and its slack.
set rx_max_delay_paths {}
foreach {snap dst_period} [list u_cfg_snap $word_period u_st_snap $pclk_period] {
  set from [rx_find cells "$snap.hold*"]
  set to [rx_find cells "$snap.dst_data*"]
  set_max_delay $dst_period -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
  lappend rx_max_delay_paths [list "$snap.hold_to_dst_data" $from $to $dst_period]
}
# `locked` is gated by en_dco (a pclk flop): the gate acts when the DCO stops, when clk_word has no
# edges; its edge is asynchronous to clk_word and not timed against it.
set_false_path -from [get_clocks pclk] -to [get_ports locked]
# presetn also resets the clk_word domain (rx_rst_sync u_rst_w takes rst_n && presetn): its wire
# into that synchroniser keeps clk_word's period, as rst_n's does.
set_max_delay $word_period -ignore_clock_latency -from [get_ports presetn] -to [rx_find cells {u_rst_w.*}]

