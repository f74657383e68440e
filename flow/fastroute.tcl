# Global routing layers for the control logic
# Every sky130hd pin is on li1 and lands on met1, so pin access takes met1
# tracks in the rows that global routing does not see. Half of met1 is held
# back, against the platform's 0.2 on every layer.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.5

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
