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

# Map and repair at the slow corner alone; the bench and the slack check time both corners.
# A session with both corners times clk500's source path at slow-corner delays in the fast
# corner too, and repairs hold violations that are not there.
export CORNER          = WC
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Use the super-low-threshold cells: on RVT the clock loop's update path misses 500 MHz at the slow corner
export ASAP7_USE_VT = SLVT

# Map the 500 MHz logic, which is nearly all of it, against its own period
export ABC_CLOCK_PERIOD_IN_PS = 2000
export ADDER_MAP_FILE =

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Keep one site free on each side of every cell. Pin access then checks no pair of abutting
# cells, the part that took 5.5 of its 6.5 CPU-minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Allow the HB4xp67 hold buffer, which the platform's list bars with the other xp cells. Each
# one replaces about three BUFx2 in the hold repair.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp33_ASAP7* *xp25_ASAP7* *xp5_ASAP7* *xp2_ASAP7* \
    *xp75_ASAP7* AOI31xp67* HB1xp67* HB2xp67* HB3xp67* INVxp67* NAND2xp67* NOR2xp67* OAI31xp67* \
    SDF* ICG*

# Route on M2 to M5
export MAX_ROUTING_LAYER = M5

# Let the detailed router take the access points that global routing found
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Margins
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# Tie the reset flip-flops' unused set and reset inputs to one TIEHI net instead of placing a
# tie cell for each of the 622
export SKIP_REPAIR_TIE_FANOUT = 1

# Trim run time
export SKIP_REPORT_METRICS    = 1
export SKIP_LAST_GASP         = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
