# Layer capacity for global routing
# Metal2 and Metal3 are derated harder than the layers above, so that global routing moves wires
# off Metal2, where the pins' Via1 landings are. At 0.3 on every layer, nearly every vertical wire
# ran on Metal2 and the detailed router spent its first passes on Metal2 spacing. This runs before
# global routing only, so placement keeps the congestion estimate of FASTROUTE_TCL.
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.3
set_global_routing_layer_adjustment Metal5 0.3
