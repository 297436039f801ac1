export DESIGN_NAME = brudiv_ctrl
export PLATFORM = sky130hd

BRUDIV_CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(BRUDIV_CTRL_DIR)/../../rtl/brudiv_ctrl.sv
export SDC_FILE = $(BRUDIV_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# sign-off corners of the cell library
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 25
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export NUM_CORES = 2

# input budgets count from the built tree, so timing is repaired only after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BRUDIV_CTRL_DIR)/post_cts.tcl

# the flow erases SDC_FILE after synthesis, so the hook gets the path under its own name
export BRUDIV_CTRL_SDC = $(SDC_FILE)
