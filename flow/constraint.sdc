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
# The two domains meet only through rx_sync2 and rx_snap (two-flop synchronisers, request/acknowledge
# snapshots); no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk_word] -group [get_clocks pclk]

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
# idac10's c9 switch and inverter (80 fF) for band/fine, the blocks' enables 50 fF, the rest 20 fF.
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

# band/fine: to dco_core's band switches and idac10's steering switches, asynchronous (no clock at
# the DAC). The code must be at the DAC within half a word of clk_word rising, so that the DAC
# (settled within two DCO periods, 1.6 ns at the top) holds the new current for the rest of the
# word; the loop budgets that word of latency. No hold at an unclocked load.
set_output_delay {*}$at_word -max [expr {0.5 * $word_period}] [get_ports {band[*] fine[*]}]
set_output_delay {*}$at_word -min 0.0 [get_ports {band[*] fine[*]}]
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
