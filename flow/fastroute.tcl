# Global routing capacity left for wires, per layer. Every cell pin is a Metal1 shape reached by a Via1
# on a Metal2 track, and the global router does not count those landings, so Metal2 keeps 30 % of its
# tracks for wires and the rest for pin access. Metal4 and Metal5 take the wires that leave it.
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.4
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
