# Global routing for rafin_core on ihp-sg13g2 (flow/config.mk's
# FASTROUTE_TCL): the platform's layers, with 30 % of each layer's
# capacity held back (the platform's file: 5 %), which spreads the routes
# so that detailed routing ends in fewer iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
