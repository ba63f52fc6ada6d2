# ==============================================================================
# config.mk -- ORFS design configuration of the calibration logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
FLOW_DESIGN := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT     := $(patsubst %/,%,$(dir $(FLOW_DESIGN)))

export DESIGN_NAME         = linexa_cal
export DESIGN_NICKNAME     = linexa_cal
export PLATFORM            = sky130hd
export VERILOG_FILES       = $(PROJECT)/rtl/linexa_cal.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DESIGN)/linexa_cal.sdc

# The flow places the netlist that make synth writes, the same gates that run
# through d_cosim and in the reset test, so it does not synthesise again.
export SYNTH_NETLIST_FILES = $(PROJECT)/build/synth/linexa_cal.v

# ORFS takes ABC's target from the SDC's -period as picoseconds, and the SDC
# is in nanoseconds. At 1 MHz the logic is mapped for area.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA               = 1

# ------------------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------------------
# The specification's range is 1.7 to 1.9 V and 0 to 70 C. The kit has no
# view on its edges, so each corner is the nearest view outside the range, at
# 1.60 or 1.95 V and at -40 or 100 C. Both temperatures were timed on the
# routed logic. At 1.60 V the cold view gave the longer register paths (3.46
# against 3.19 ns, because the cells slow down when cold at low supply), and
# at 1.95 V the cold view gave the least hold slack (0.115 against 0.129 ns).
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# Port budgets count from the built tree, so timing is repaired after the SDC
# is read again in post_cts.tcl and not in the stock CTS step. Hold is
# repaired to 0.1 ns so that the routed wires leave it positive.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN)/post_cts.tcl
export LINEXA_SDC             = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
