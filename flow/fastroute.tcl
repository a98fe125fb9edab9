# =============================================================================
# fastroute.tcl    global routing layers and capacity
# =============================================================================
# Take 30% of each layer's capacity off in global routing, so that detailed
# routing finds room on the tracks of make_tracks.tcl.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
