# ----------------------------------------------------------------------------
#  snib_ctrl.tcl    synthesis of snib_ctrl to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)
set sources {snib_sync snib_reset_sync snib_fb_domain snib_phase snib_trim snib_regs snib_seq snib_ctrl}

yosys read_slang {*}[lmap name $sources {string cat rtl/$name.sv}] --top snib_ctrl
yosys hierarchy -check -top snib_ctrl
yosys synth -top snib_ctrl -flatten

# no latch
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# every cell from the library
yosys select -assert-none t:\$*

yosys tee -o $output/snib_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr $output/snib_ctrl.v
