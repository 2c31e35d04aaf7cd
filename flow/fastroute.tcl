# ------------------------------------------------------------------------------
# fastroute.tcl
# Global routing layers and their capacity
# ------------------------------------------------------------------------------

# M2 and M3 hold the pin access of every cell. The global router is given
# 15 % of M2 and a quarter of M3, so that longer wires go up to M4 and M5.
# With the kit's 0.25 on every layer, 85 % of the wire lay on M2 and M3. With
# these values about half of it does, and the detailed router needs about a
# third less CPU time.
set_global_routing_layer_adjustment M2    0.85
set_global_routing_layer_adjustment M3    0.75
set_global_routing_layer_adjustment M4-M7 0.20

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
