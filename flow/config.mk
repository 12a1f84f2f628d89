# ---------------------------------------------------------------------------------------------------------
# config.mk: ORFS design configuration of sram_ctrl on sky130hd
# ---------------------------------------------------------------------------------------------------------
PROJ_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJ_DIR)/rtl/sram_ctrl.sv
export SDC_FILE           = $(PROJ_DIR)/flow/sram_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# Set the period here: the flow's scan of create_clock cannot read the SDC's Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 20000

# 22 latches and two gates; the met5 straps of the power grid need a core about 30 um wide
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Repair at both ends of the Liberty range (signoff help closing)
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# One clock buffer level on OPEN: a deeper tree delays the latches' closing and so the hold at the pins.
# flow/post_cts.tcl removes the two leaves that CTS builds and runs the repair that SKIP_CTS_REPAIR_TIMING
# skips here; without a dummy load CTS hangs no clkinv_1 on the root's net
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -root_buf sky130_fd_sc_hd__clkbuf_8 -buf_list sky130_fd_sc_hd__clkbuf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJ_DIR)/flow/post_cts.tcl

# No port buffers: each adds its delay to the pin to decoder path
export DONT_BUFFER_PORTS = 1
