# ----------------------------------------------------------------------------
#  config.mk    snib_ctrl in the stock flow on sky130hd
# ----------------------------------------------------------------------------

SNIB_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SNIB_RTL  := $(abspath $(SNIB_FLOW)/../rtl)
SNIB_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
#  Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = snib_ctrl
export DESIGN_NICKNAME = snib_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(foreach name,snib_clock_gate snib_sync snib_reset_sync snib_fb_domain \
                         snib_phase snib_trim snib_regs snib_seq snib_ctrl,$(SNIB_RTL)/$(name).sv)
export SDC_FILE      = $(SNIB_FLOW)/snib_ctrl.sdc
export SNIB_SDC      = $(SDC_FILE)

# ----------------------------------------------------------------------------
#  Synthesis
# ----------------------------------------------------------------------------

# slang defines SYNTHESIS, which selects the library's clock gate
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0

# Full-adder cells would make the 15-bit subtracts ripple chains, so the
# adders take the flow's parallel-prefix map instead.
export ADDER_MAP_FILE :=

# power-gating and isolation cells are for a flow with switched supplies
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__probec_*

# ----------------------------------------------------------------------------
#  Corners
# ----------------------------------------------------------------------------

# Both Liberty corners lie outside the 1.71 to 1.89 V supply range, so the
# slack they give is pessimistic.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SNIB_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SNIB_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
#  Floorplan and placement
# ----------------------------------------------------------------------------

# A dense core keeps the clock nets short, which the power budget needs.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70

# ----------------------------------------------------------------------------
#  Clock tree
# ----------------------------------------------------------------------------

# The platform builds the tree from clkbuf_16 alone, with delay buffers and
# dummy loads for balance. Small buffers in large clusters are used instead,
# with no delay buffers behind the clock gates, because the tree's power at
# 100 MHz is a large share of the logic's budget. Timing repair after the
# tree takes up the skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size 40 -sink_clustering_max_diameter 120 \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
                  -dont_use_dummy_load -delay_buffer_derate 0 -no_insertion_delay

# ----------------------------------------------------------------------------
#  Timing repair
# ----------------------------------------------------------------------------

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.12
export TNS_END_PERCENT    = 100

# Repair runs after the tree, once the SDC has been read again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SNIB_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(SNIB_FLOW)/fastroute.tcl

# Global routing has already found every pin's access points and kept them up
# to date through its repairs, so the detailed router takes them from the
# database instead of a second search of 90 s. The routed layout came out the
# same as with the search. These arguments replace the flow's own.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                             -no_pin_access -drc_report_iter_step 5

# Diodes added by the antenna repair after routing have no access points, and
# the router's second pass over them stops on an assertion. The repair is left
# out, so such a violation is counted by the bench's check_antennas instead.
# Global routing's own antenna repair still runs, with a margin on every
# ratio so that the detailed router's moves stay inside the rule.
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PRE_GLOBAL_ROUTE_TCL         = $(SNIB_FLOW)/pre_global_route.tcl

export OR_SEED ?= 1
