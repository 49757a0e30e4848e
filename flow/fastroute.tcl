# ---------------------------------------------------------------------------
# fastroute.tcl: layers of the global router, read by the stock flow
# ---------------------------------------------------------------------------

# In place of the platform's even 20 % on every layer.  With it, the first
# detailed routing pass of the logic left 24,897 violations, 13,399 of them
# shorts on met1, which carried 677 mm of the 1,510 mm of wire while met3
# and met4 carried 194 mm: met1 is where the cells' pins lie.  Most of met1
# is taken from the global router here, so that it routes above the pins and
# the detailed router uses met1 mainly to reach them.

set met1_adjustment [expr {[info exists ::env(MET1_ADJUSTMENT)] ? $::env(MET1_ADJUSTMENT) : 0.9}]
set_global_routing_layer_adjustment met1 $met1_adjustment
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
