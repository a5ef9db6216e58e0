set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Most of Metal2's capacity is held back for the pin-access stubs and vias, which cuts the
# detailed router's first-pass violations from 3,404 to 2,180. Holding back Metal3 as well
# cut them further but added 0.7 mW of wire power, which the total-power goal cannot take.
set_global_routing_layer_adjustment Metal2 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
