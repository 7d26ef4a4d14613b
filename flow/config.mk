#-------------------------------------------------------------------
# config.mk  the SAR through the stock flow, sky130hd
#-------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar.sv
export SDC_FILE           = $(FLOW_DIR)/sar.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
LIBERTY_HOME              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# floorplan
# The core is on the site grid (0.46 x 2.72 um) and wide enough for two straps of the
# platform's met4 and met5 grid (27.1 um pitch); 127 cells fill 46% of it.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.6
