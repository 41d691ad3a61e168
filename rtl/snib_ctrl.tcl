# ----------------------------------------------------------------------------
#  snib_ctrl.tcl    synthesis of snib_ctrl to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)
set top     snib_ctrl
set sources {}
foreach name {snib_clock_gate snib_sync snib_reset_sync snib_fb_domain snib_phase snib_trim snib_regs snib_seq snib_ctrl} {
    lappend sources rtl/$name.sv
}
if {[info exists ::env(SOURCES)]} {
    set sources $::env(SOURCES)
    set top     $::env(TOP)
}

# power-gating and isolation cells are for a flow with switched supplies
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}

# the clock gate is the library's cell, read as a black box
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS {*}$sources --top $top
yosys hierarchy -check -top $top
# parallel-prefix carries, because ripple adders of 15 bits miss 10 ns at the slow corner
yosys synth -top $top -flatten -run :fine
yosys techmap -map +/techmap.v -map +/choices/sklansky.v
yosys synth -top $top -flatten -noabc -run fine:

# no latch
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*

yosys dfflibmap {*}$avoid -liberty $liberty
yosys abc {*}$avoid -D 10000 -liberty $liberty
yosys opt_clean

# every cell from the library
yosys select -assert-none t:\$*

yosys tee -o $output/$top.stat stat -liberty $liberty
yosys write_verilog -noattr $output/$top.v
