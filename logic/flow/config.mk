TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(abspath $(TRIM_FLOW_DIR)/../trim_sar.sv)
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# VDDL runs from 1.62 to 1.98 V over -40 to 85 C. The cold 1.60 V view is
# slower than the hot one, and the cold 1.95 V view has the fastest flip-flops.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core is kept wide enough for two met4 and two met5 straps of the
# platform grid (27 um pitch), which sets the area rather than the cells.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# REPAIR
# Hold is repaired 100 ps past zero, because the flow sees both corners in one
# session and its slack can differ by tens of ps from one corner timed alone.
export HOLD_SLACK_MARGIN = 0.1
