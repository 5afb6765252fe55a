TRIM_SAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_SAR_FLOW)/../../rtl/trim_sar.sv
export SDC_FILE = $(TRIM_SAR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# synthesis for speed
# The platform's adder map made votes + q a ripple of half adders, 1.2 ns of the q path
# at the slow corner, so ABC maps the adder with the rest of the logic.
export ABC_CLOCK_PERIOD_IN_PS = 4000
export ADDER_MAP_FILE :=
