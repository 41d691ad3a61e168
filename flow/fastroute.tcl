# ----------------------------------------------------------------------------
#  fastroute.tcl    global routing layers of snib_ctrl
# ----------------------------------------------------------------------------

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2

# Most of met1 is held back for pin access. With the platform's 0.2 the guides
# filled met1 to 48 %, and the detailed router's first pass left 1615 shorts
# and spacing errors, which took four more passes to clear.
set_global_routing_layer_adjustment met1 0.8

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
