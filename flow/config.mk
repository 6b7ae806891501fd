export DESIGN_NAME = correction
export PLATFORM = sky130hd

flow_dir := $(dir $(abspath $(DESIGN_CONFIG)))
CORRECTION_RTL ?= $(flow_dir)../rtl/correction.sv
export VERILOG_FILES = $(CORRECTION_RTL)
export SDC_FILE = $(flow_dir)correction.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The slow Liberty (1.60 V, 100 C) and the fast one (1.95 V, -40 C) bracket VDDD of 1.71 to 1.89 V
# and -40 to 85 C. Synthesis keeps the platform's typical view. The flow never reads
# TYPICAL_LIB_FILES, which gives the power figure only.
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
TYPICAL_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__tt_025C_1v80.lib

# floorplan and repair
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1

# seeds
export OR_SEED = 1
