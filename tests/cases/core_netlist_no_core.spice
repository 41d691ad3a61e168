* ----------------------------------------------------------------------------
*  core_netlist_no_core.spice    netlist whose only cell is the tail
* ----------------------------------------------------------------------------

* vco_core is named here in a comment only
.subckt vco_tail tail ib en vss
rt    tail  vss   1k
.ends vco_tail
