# Capacity is cut by 0.3 rather than the platform's 0.05. With the cell-pitch
# tracks of make_tracks.tcl this took routing on this kit to a third of its time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
