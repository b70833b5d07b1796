# Global routing layers
# Metal2 and Metal3 keep 55 % of their tracks from the global router, so that more nets
# climb to Metal4 and Metal5 and the detailed router finds room beside the pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2-Metal3 0.55
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
