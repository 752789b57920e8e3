# ORFS design configuration of the counter; flow/run.sh sets FLOW_ROOT and WORK_HOME
export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/control.sv
export SDC_FILE = $(FLOW_ROOT)/flow/control.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no Liberty at the specification's corners (1.62 V at 0 C, 1.98 V at 70 C),
# so we repair at the nearest ones outside them. At 1.60 V the ss cells are slower at
# -40 C than at 100 C, and ff at 1.95 V and -40 C leaves the least hold slack.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
