# Global routing layers and capacity

# With the tracks on the cells' grid, a 30% capacity cut spreads the global routes enough for the detailed
# router to finish in a few passes, against 5% on the platform.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
