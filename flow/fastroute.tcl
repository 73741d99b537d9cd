# ------------------------------------------------------------------------------
# fastroute.tcl    Global routing layers of the sequencer
# ------------------------------------------------------------------------------
# The platform's adjustment of 0.05 leaves the router far more work with the
# tracks of make_tracks.tcl than 0.3 does.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
