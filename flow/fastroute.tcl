# Global routing layers

# Metal2 carries the cells' pin access, and with one reduction of 0.3 on every layer global
# routing left it so full that the detailed router met 6,100 violations in its first pass. A
# larger reduction there and a smaller one on Metal4 and Metal5 lifts wires off it.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3 0.3
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
