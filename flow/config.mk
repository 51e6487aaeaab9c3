export DESIGN_NAME = vbr_selftest
export PLATFORM    = sky130hd

export VERILOG_FILES = $(VBR_ROOT)/rtl/vbr_selftest.sv
export SYNTH_HDL_FRONTEND = slang
# SDC_FILE is unset after synthesis: post_cts.tcl reads VBR_SDC
export SDC_FILE = $(VBR_ROOT)/flow/constraint.sdc
export VBR_SDC  = $(SDC_FILE)
# 20 ns bench clock; the flow would read the SDC's 20 as ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# timed and repaired at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the port buffers: buffer_ports picks a 0.5 ns delay cell by itself
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# 78 % also routes clean; 80 % fails legalisation after the tree on a slightly different RTL and
# 82 % fails global placement, so 75 % keeps a step in hand (about 61 um square)
export CORE_UTILIZATION = 75
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.85

# repair after the tree with the port budgets at the tree's mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VBR_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks npc.2: padded before each legalisation
export PRE_DETAIL_PLACE_TCL = $(VBR_ROOT)/flow/pad.tcl
export PRE_CTS_TCL = $(VBR_ROOT)/flow/pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(VBR_ROOT)/flow/pad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(VBR_ROOT)/flow/pad.tcl
export PRE_DETAIL_ROUTE_TCL = $(VBR_ROOT)/flow/pad.tcl
