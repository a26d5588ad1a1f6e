# =============================================================================
# fastroute.tcl  global routing layers and capacity
# =============================================================================

# Holding back 0.3 of each layer, not the platform's 0.05, leaves the detailed
# router room on the finer tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
