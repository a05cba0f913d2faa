# flow/fastroute.tcl: the global router's layers and capacity adjustments (FASTROUTE_TCL in
# flow/config.mk, sourced by the stock flow's floorplan step in place of the platform's
# platforms/asap7/fastroute.tcl, which keeps 0.25 of every layer's capacity free from M2 to M7).
#
# M2 and M3, where the cells' pins are reached and where the detailed router's first iteration
# leaves most of its violations (M2 shorts and end-of-line, M3 spacing), keep 0.5 and 0.4 of their
# capacity free, so that the global router sends more of the wiring up to M4 and M5, nearly empty
# with the platform's adjustments (8 % and 2 % used); M4 to M7 keep the platform's 0.25. flow/config.mk
# gives the runs that chose it.
set_global_routing_layer_adjustment M2 0.5
set_global_routing_layer_adjustment M3 0.4
set_global_routing_layer_adjustment M4-M7 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
