# sar_ctrl on the stock OpenROAD flow (ihp-sg13g2)
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
# The kit's Liberty is used throughout: the platform's copies are an older revision with other tables.
KIT_LIB                  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Leave the ports unbuffered
# Every output drives a few gates of the analog blocks next to the macro at 1 MHz, and each port
# buffer only adds its leakage in power-down.
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Build no clock tree
# flow/clock_gates.tcl puts one buf_1 after the clock gate for each group of 8 flops and leaves every
# clock net to its driver, so that no tree buffer or dummy load leaks in power-down.
export PRE_CTS_TCL = $(FLOW_DIR)/clock_gates.tcl

# Put the tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
# The flow fills after detailed routing, where a decap cell's Metal1 can meet a routed wire.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep the pins off the ring's via stacks
# On the left and right edges each Metal3 pin lands between the ring's via stacks, one every row, and
# detailed routing then took minutes to clear one spacing error.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
