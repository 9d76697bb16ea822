export DESIGN_NAME = bomret_logic
export DESIGN_NICKNAME = bomret_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(BOMRET_ROOT)/rtl/bomret_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BOMRET_ROOT)/flow/constraint.sdc
# The flow would read the SDC's first period, in ns, as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The SDC's port delays follow the built clock tree, so timing is repaired
# after the tree from post_cts.tcl, which sources the SDC again. The flow
# unsets SDC_FILE before that stage, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BOMRET_ROOT)/flow/post_cts.tcl
export BOMRET_SDC := $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(BOMRET_ROOT)/flow/final_corners.tcl
