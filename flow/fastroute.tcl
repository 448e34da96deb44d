# Global routing's layer capacities for rx_logic (FASTROUTE_TCL, read at floorplan). The kit's
# platform takes 20 % off every layer; with that the global router planned met1 and met2 to 45 %
# while met3 and met4 stayed near 10 %, and the detailed router began with over 3000 violations,
# mostly met1 shorts beside the cells' pins. Taking more of met1 and met2 moves the long wires up.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.35

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
