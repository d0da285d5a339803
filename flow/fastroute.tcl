# Cell pins and their access leave little of met1 to the detailed router, so the global router
# is given less of it than of the layers above.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
