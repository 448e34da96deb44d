# Global routing's layer capacities for rx_logic (FASTROUTE_TCL, read at floorplan and again before
# global routing, flow/pre_global_route.tcl). The kit's platform takes 20 % off every layer; with
# that the global router planned met1 and met2 to 45 % while met3 and met4 stayed near 10 %, and the
# detailed router began with over 3000 violations, mostly met1 shorts beside the cells' pins. Taking
# more of met1 and met2 moves the long wires up: at 50 and 35 % (rtl/ at afc127f, CI's placement)
# the global route filled met1/met2/met3/met4 to 66/57/28/19 % of what was left and the detailed
# router's first pass ended with 8676 violations (3730 met1 shorts); at 70 and 50 % on the same
# placement, 77/68/46/32 % and 6382 (1416 met1 shorts).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.5

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
