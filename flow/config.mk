# ORFS configuration of holsi_ctrl on sky130hd
export DESIGN_NAME = holsi_ctrl
export DESIGN_NICKNAME = holsi_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOLSI_ROOT)/rtl/holsi_ctrl.sv $(HOLSI_ROOT)/rtl/holsi_clock_gate.sv
export SDC_FILE = $(HOLSI_ROOT)/flow/holsi_ctrl.sdc

# the flow repairs both ends: ss at -40 C and 1.60 V, ff at -40 C and 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# timing repair after the tree is done in POST_CTS_TCL, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOLSI_ROOT)/flow/post_cts.tcl
export HOLSI_SDC = $(HOLSI_ROOT)/flow/holsi_ctrl.sdc
export HOLD_SLACK_MARGIN = 0.1
