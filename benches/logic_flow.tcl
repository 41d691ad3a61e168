# ----------------------------------------------------------------------------
#  logic_flow.tcl    routed snib_ctrl at one Liberty corner
# ----------------------------------------------------------------------------

read_liberty $::env(SNIB_LIBERTY)
read_db      $::env(SNIB_ODB)

set ::clock_tree_built 1
source $::env(SNIB_SDC)
read_spef $::env(SNIB_SPEF)

# ----------------------------------------------------------------------------
#  Timing
# ----------------------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -violators

# ----------------------------------------------------------------------------
#  Power
# ----------------------------------------------------------------------------

if {[info exists ::env(SNIB_VCD)]} {
    read_vcd -scope $::env(SNIB_SCOPE) $::env(SNIB_VCD)
    puts "pins and ports = [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]]}]"
    report_power -digits 6
}

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------

if {[info exists ::env(SNIB_LAYOUT)]} {
    check_antennas
    report_design_area

    # logic cells only, without fill, taps and diodes
    set logic_cells 0
    foreach instance [[ord::get_db_block] getInsts] {
        if {[[$instance getMaster] getType] == "CORE"} {
            incr logic_cells
        }
    }
    puts "logic cells = $logic_cells"
}
