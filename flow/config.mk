# ----------------------------------------------------------------------------
# config.mk : moiret_trim in the stock sky130hd flow
# ----------------------------------------------------------------------------

MOIRET_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = moiret_trim
export DESIGN_NICKNAME    = moiret_trim
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(MOIRET_ROOT)/rtl/moiret_trim.sv
export SDC_FILE           = $(MOIRET_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# floorplan
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.50
