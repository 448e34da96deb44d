# rx_logic on sky130hd: the kit's stock OpenROAD flow (ORFS at $FLOW_HOME), read as its DESIGN_CONFIG.
# flow/rx_logic.sh passes this file's absolute path, WORK_HOME (under build/flow/) and NUM_CORES;
# nothing here or in the flow writes inside $FLOW_HOME.
RX_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RX_ROOT     := $(abspath $(RX_FLOW_DIR)/..)

export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = sky130hd

# The sources, in one place: the package first, then whatever else rtl/ holds. flow/rx_logic.sh
# copies rtl/ into its run folder first (RX_RTL_DIR), so that an edit during the run is not taken
# half-way. Yosys reads them with its built-in slang front end (packages, imports, typed ports).
RX_RTL_DIR ?= $(RX_ROOT)/rtl
export VERILOG_FILES      = $(RX_RTL_DIR)/rx_pkg.sv $(filter-out %/rx_pkg.sv,$(sort $(wildcard $(RX_RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang

# Synthesis: the stock script with rx_logic's mapping (flow/synth.tcl, flow/abc_speed.script: abc's
# `map` held to 2.0 ns at tt, then &nf on the structure it left); -noabc leaves out the generic abc
# inside Yosys's `synth -run fine:`, which rewrote the Kogge-Stone adders (Yosys's and
# rtl/rx_add.sv's) as ripples. Synthesis alone, rtl/ at e682563, OpenSTA at ss with
# flow/constraint.sdc and no wires: worst clk_word slack -5.11 ns with the stock script, -3.63 with
# -noabc, -2.15 with one &nf, -0.885 with this script (-0.53 with the kick's pick by a shifter,
# rtl/rx_loop.sv). Routed with the pick (flow/rx_logic.sh on four threads): -1.36 ns at ss, +0.55 at
# ff, in 24.7 minutes (doc/failures.md).
export SYNTH_SCRIPT = $(RX_FLOW_DIR)/synth.tcl
export SYNTH_ARGS   = -noabc

# Constraints: one SDC, read at every step (ORFS copies it into its results and writes it again
# after each step). RX_SDC names it for the post-CTS hook, where SDC_FILE is unset.
export SDC_FILE = $(RX_FLOW_DIR)/constraint.sdc
export RX_SDC   = $(RX_FLOW_DIR)/constraint.sdc
# ABC's delay target: clk_word's period (the SDC's first clock is computed, so it is given here).
# The stock speed script does not read it; flow/abc_speed.script carries its own target (2.0 ns).
export ABC_CLOCK_PERIOD_IN_PS = 6400

# Adders: abc's own, not the kit's full-adder cells. sky130hd's platform sets ADDER_MAP_FILE
# (cells_adders_hd.v): Yosys then extracts full adders and maps them to fa cells, a ripple carry
# a bit deep (the rx_loop paths of doc/failures.md). Empty, the adders stay Yosys's parallel
# prefix (Brent-Kung), and the RTL's own (rtl/rx_add.sv, Kogge-Stone) stay as written, for abc to
# restructure with the logic around them. Routed by flow/rx_logic.sh on four threads, the
# one-word loop (rx_loop at 0185d1b) gave worst setup -51.19 ns at ss and -11.34 at ff with the fa
# cells, -33.62 and -6.23 with abc's; the pipelined loop at dfb753a -3.92 and +0.75. Synthesis
# stays flat: kept as modules of their own (SYNTH_KEEP_MODULES, every rx_add at dfb753a), the
# RTL's adders made the worst data path at ss -8.26 ns against -3.46 flat (synthesis alone, no
# wires). The flow's other alternatives, SYNTH_WRAPPED_OPERATORS and SWAP_ARITH_OPERATORS
# (several adder architectures kept for repair_timing to swap), need the hierarchical flow
# (OPENROAD_HIERARCHICAL) and were not taken. abc's delay target (ABC_CLOCK_PERIOD_IN_PS above)
# does not change what the flow's abc script maps: 3200 and 6400 gave the same netlist.
export ADDER_MAP_FILE =

# Timing corners for placement, the tree, repair and the routed report. The flow repairs one
# corner unless it is given both. sky130hd has no 125 C Liberty: the slow corner is the kit's
# hottest slow view, ss 100 C 1.60 V (flow/rx_logic.sh says so when it starts).
RX_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(RX_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(RX_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: about 30 % of the core in cells leaves room for the hold buffers, the antenna diodes
# and the routing of the loop's wide adders. At 40 % the pipelined loop (rtl/ at 63a8783, 14855
# nets, placed at 48 to 51 % after the repairs) failed global routing with 5 overflows. Timing-
# driven global placement keeps the buffers of its own repair (about 4,700 on rtl/ at afc127f,
# +19 % of area) and raises its density target to match: from 0.60 to 0.76 at 35 %, to 0.72 at 30 %.
# With fastroute.tcl's capacities the detailed router's first pass ended with 6382 violations on
# CI's placement at 35 % and with 5872 on one at 30 % (8 % more wire); the whole run at 30 % (rtl/
# at e777445; python3 -m benches.flow on four threads) went 6185, 2182, 1968, 383, 59, 10, 0 in 24
# minutes.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
# The die 2.5 um beyond the core on each side (the stock margin is 1 um), so that the I/O pins (0.8
# um deep from the die's edge: met3 on the sides, met2 at top and bottom) clear the via stacks of a
# power stripe that lies at the core's edge. With 1 um, a core 692.3 um wide (a variant of the kick,
# not kept, at 144,016 um2 of cells) put the last met4 stripe (x 692.65 to 694.25 um) beside three
# of fine's pins (694.055 to 694.855 um): detailed routing held 6 met3 spacing violations between
# them and VSS from its fifth iteration on, in stubborn-tile passes of about a minute each, until
# the run was ended. With 2.5 um (core 706.6 um wide) the routed run of the present RTL ended with
# none.
export CORE_MARGIN      = 2.5
# Cells spread by padding (sites each side): packed at the stock 0, the detailed router began with
# 3500 violations, mostly met1 shorts at the cells' pins, and took about 2 minutes an iteration.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Hold is repaired with 0.1 ns to spare at both corners, so that the routed wires (longer than
# the estimates the repair saw) leave it at or above zero.
export HOLD_SLACK_MARGIN = 0.1
# Slew fixed to half the Liberty limit (0.75 ns at ss) after placement, at global routing too. The
# reset synchronisers' nets (about 1900 reset pins in clk_word) were built as buffer chains with
# 0.8 to 1.0 ns slews: recovery slack after placement +0.18 ns at 0 %, +0.71 at 50 % (ideal clocks,
# 23 more buffers, 271 more resized cells); at 75 % the repair ran past 10 minutes. Routed at ss:
# +0.04 ns (the run at e777445 above), against -0.60 ns after global routing in CI's run at 0 %.
export SLEW_MARGIN = 50
# Setup repair: on the worst endpoint only, in every step (flow/setup_effort.tcl); hold as stock.
# The last-gasp pass (sizing across every endpoint after the repair) moved the total alone.
export PRE_FLOORPLAN_TCL = $(RX_FLOW_DIR)/pre_floorplan.tcl
export SKIP_LAST_GASP    = 1
# The stock flow's timing reports at each step (report_metrics: reports/ and the metrics files)
# are not written: about 1.5 minutes at global routing on two threads. The routed figures come
# from flow/report.tcl.
export SKIP_REPORT_METRICS = 1

# The port budgets follow the tree (the SDC's input and output delays count from the mean clock
# arrival at the registers), so the repair after CTS runs in our hook with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RX_FLOW_DIR)/post_cts.tcl

# conb_1 (tie cells) beside some cells breaks the kit's npc.2 rule: padded before each legalisation.
export PRE_DETAIL_PLACE_TCL            = $(RX_FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL                     = $(RX_FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(RX_FLOW_DIR)/pre_global_route.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(RX_FLOW_DIR)/pad_conb.tcl

# Global routing keeps more of met1 and met2 free for the cells' pins (flow/fastroute.tcl).
export FASTROUTE_TCL = $(RX_FLOW_DIR)/fastroute.tcl

# Antennas: one repair after global routing, with margin (flow/antenna_margin.tcl; the stock
# repair before it is not run: the margin's repair covers it), and the stock repair after detailed
# routing (in the run at e777445 above: 13 nets, 18 diodes and a second routing pass, about 3 minutes).
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export POST_GLOBAL_ROUTE_TCL = $(RX_FLOW_DIR)/antenna_margin.tcl
