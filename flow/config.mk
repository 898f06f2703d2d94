project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = demod_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/demod_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(project)/flow/constraint.sdc

# slowest and fastest kit Liberty inside 1.62 to 1.98 V and -40 to 125 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# the resizer's own pick is a delay cell, 0.5 ns on every port path
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# slot0 has 3 ns to reach the registers, so repair aims 1 ns past zero
export SETUP_SLACK_MARGIN = 1.0
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

# figures on the finished layout
export PRE_FINAL_REPORT_TCL = $(project)/flow/final_layout.tcl
export POST_FINAL_REPORT_TCL = $(project)/flow/final_slack.tcl
