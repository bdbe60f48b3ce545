flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
project_root := $(abspath $(flow_dir)/../..)
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ulua_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_root)/rtl/ulua_sequencer.sv
export SDC_FILE = $(flow_dir)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
