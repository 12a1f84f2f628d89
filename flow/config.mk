# config.mk: the design configuration of sram_ctrl for the stock OpenROAD flow (ORFS, $FLOW_HOME, platform
# sky130hd). flow/run_flow.sh passes it as DESIGN_CONFIG; nothing of ORFS is copied into the project.
PROJ_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJ_DIR)/rtl/sram_ctrl.sv
export SDC_FILE      = $(PROJ_DIR)/flow/sram_ctrl.sdc
# SystemVerilog through the slang front end built into Yosys (as rtl/synth.tcl reads it).
export SYNTH_HDL_FRONTEND = slang
# The SDC sets its period through a Tcl variable, which the flow's own scan of the SDC cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# 22 flip-flops and a gate: a small square core, room for the repairs and the clock buffer.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The stock flow repairs the corners it is given (signoff help closing): the slow corner at 1.4 V (its
# colder Liberty, the slower of the two for this logic, see flow/run_flow.sh's report) and the fast one at
# 1.95 V; some hold margin so that the fast corner's hold is not left at zero.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# One level of clock buffers, as the macro's timing block replicates it (a clkbuf_4 driving 22 clock pins):
# a deeper tree comes off T1's margin. CTS builds its tree of clkbuf_8 (the root a little faster than the
# replica's clkbuf_4, which only adds to T1), then flow/post_cts.tcl takes the leaf level out and runs the
# setup and hold repair that the CTS step skips here. No dummy load: CTS would otherwise hang a clkinv_1 on
# the root's net to balance the two leaves that post_cts.tcl removes.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -root_buf sky130_fd_sc_hd__clkbuf_8 -buf_list sky130_fd_sc_hd__clkbuf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJ_DIR)/flow/post_cts.tcl

# No port buffers: the outputs go straight from the flip-flops to the decoder, the write drivers and the
# timing block inside the macro (a buffer would add its delay to T1), and the inputs come from the
# macro's own pins; the repair sizes the flip-flops for their loads instead.
export DONT_BUFFER_PORTS = 1
