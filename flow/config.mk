# ORFS configuration of the capture sequencer, corr_seq, on sky130hd (run by flow/flow.py:
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> route).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX_DIR  := $(PDK_ROOT)/sky130A/libs.tech/openlane

export DESIGN_NAME     = corr_seq
export DESIGN_NICKNAME = corr_seq
export PLATFORM        = sky130hd

# Yosys's own reader (read_verilog -sv, the flow's default): it takes always_latch with PD as an
# asynchronous reset latch (dlrtp: gate RST, D RANGE, reset not PD). read_slang
# (SYNTH_HDL_FRONTEND = slang) folds PD into the latches' enable and data instead: plain latches
# (dlxtp) gated by PD | RST, whose data and gate move together as PD falls.
export VERILOG_FILES = $(FLOW_DIR)/../rtl/corr_seq.sv
export SDC_FILE      = $(FLOW_DIR)/corr_seq.sdc

# Repair and timing at two corners that bound 1.71 to 1.89 V and 0 to 85 C: slow 1.60 V 100 C,
# fast 1.95 V -40 C. flow.py times each alone on the routed design, slow with the kit's maximum
# RC rules, fast with its minimum ones (the *.calibre sets).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

# The routed block, 34 cells (23 from synthesis, 6 port buffers, 2 repair buffers, 3 in the clock
# tree), fills 34% of the 40 um core; a 50 um die keeps the grid's met4 and met5 straps (27 um
# pitch) over it. The architecture's area for corr_sw and the logic together: 3000 um2.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Hold repaired 0.1 ns beyond zero at both corners.
export HOLD_SLACK_MARGIN = 0.1

# A tree for CLK only. RST_GATE (corr_seq.sdc) is RST at the latches' gates, a data net: the
# stock arguments, with the nets named.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CLK

# The port delays count from CLK at its pin, where the architecture sets them, not from the
# tree's mean arrival, so the SDC needs no second reading after the tree: the stock repair after
# CTS stays (SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL unset).

# The detailed router's seed, the flow's only one; it stops after 64 iterations (the default
# DETAILED_ROUTE_END_ITERATION).
export OR_SEED = 1
