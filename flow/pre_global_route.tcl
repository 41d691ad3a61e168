# ----------------------------------------------------------------------------
#  pre_global_route.tcl    antenna margin of the global router's repair
# ----------------------------------------------------------------------------

# The detailed router moves wires after global routing's antenna repair, and
# the repair after it is left out, so the global repair keeps a margin of
# 30 % on every ratio.
rename repair_antennas repair_antennas_stock
proc repair_antennas {args} {
    return [repair_antennas_stock -ratio_margin 30 {*}$args]
}
