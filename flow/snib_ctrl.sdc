# ----------------------------------------------------------------------------
#  snib_ctrl.sdc    clocks and port timing of snib_ctrl
# ----------------------------------------------------------------------------

current_design snib_ctrl

# ----------------------------------------------------------------------------
#  Clocks
# ----------------------------------------------------------------------------

# Band 0 puts fb near 108 MHz at typical, and the MIM corners add about 4%.
set ref_period 10.0
set fb_period  8.5

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb      -period $fb_period  [get_ports fb]

set_clock_uncertainty 0.1 [all_clocks]

# Every crossing between the two goes through a two-flop synchroniser.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
#  Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# Both reset synchronisers assert asynchronously and release through two flops.
set_false_path -from [get_ports rst_n]

# The Johnson state changes one bit at a time and enters through two-flop synchronisers.
set_false_path -from [get_ports {ph[*]}]

# The serial port is oversampled through two-flop synchronisers.
set_false_path -from [get_ports {reg_sclk reg_csn reg_mosi}]

# ----------------------------------------------------------------------------
#  Outputs
# ----------------------------------------------------------------------------

set_load 0.01 [all_outputs]
set_output_delay 2.0 -clock clk_ref [all_outputs]
