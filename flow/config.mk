# rx_top on asap7, stock ORFS flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = rx_top

# Take the RTL from the project's file list
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/files.f))

# Synthesis sees clk2g alone; the hook adds the clk500 gate and reads the whole SDC.
export SDC_FILE       = $(FLOW_DIR)/synth.sdc
export FLOW_SDC       = $(FLOW_DIR)/constraint.sdc
export POST_SYNTH_TCL = $(FLOW_DIR)/clk500_gate.tcl

# Map for the slow corner, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Use the super-low-threshold cells: on RVT the clock loop's update path misses 500 MHz at the slow corner
export ASAP7_USE_VT = SLVT

# Map the 500 MHz logic, which is nearly all of it, against its own period
export ABC_CLOCK_PERIOD_IN_PS = 2000
export ADDER_MAP_FILE =

# Floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Margins
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# Tie each flop's unused set input to one TIEHI net, which repair_design buffers, instead of
# placing a tie cell for each of the 530 flops
export SKIP_REPAIR_TIE_FANOUT = 1

# Trim run time
export SKIP_LAST_GASP         = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
