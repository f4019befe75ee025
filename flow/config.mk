source := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = counter
export PLATFORM = sky130hd
export VERILOG_FILES = $(source)/../rtl/counter.sv
export SDC_FILE = $(source)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's copy of the cells' GDS is older than the kit's, and four of its cells break licon.8a.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# slowest and fastest views by register delay
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export OR_SEED = 1
