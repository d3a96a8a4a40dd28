# ============================================================================
# config.mk  Stock flow settings for the readout logic
# ============================================================================
READOUT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT     ?= /opt/pdk

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = readout
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(addprefix $(READOUT_ROOT)/rtl/,readout.sv sequencer.sv rowdecoder.sv)
export SDC_FILE           = $(READOUT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME         ?= $(READOUT_ROOT)/build/flow
# In a sign-off run the flow starts after most transistor benches and has the
# machine to itself by then, so it takes every core unless told otherwise.
# The sign-off tool sets OMP_NUM_THREADS=1, which nproc obeys, so the count
# comes from getconf.
export NUM_CORES         ?= $(shell getconf _NPROCESSORS_ONLN)

# ABC takes its delay target in picoseconds, which the stock rule cannot
# read from this SDC's period.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The edge gives the 738 pins 1,082 slots at two tracks' spacing, and the
# core holds the cells at about half density.
export DIE_AREA      = 0 0 300 300
export CORE_AREA     = 10 10 290 290
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Slow is ss at 100 C and 1.60 V and fast is ff at -40 C and 1.95 V. The kit
# has no library at 1.62 or 1.98 V, and these are its nearest to the ends of
# the supply range.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Repair after the clock tree
# ----------------------------------------------------------------------------
# The port budgets follow the built tree only once the SDC is read again
# after it, so the stock repair is skipped and post_cts.tcl reads the SDC
# and repairs. SDC_FILE is cleared by then, and the path goes under a name
# of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(READOUT_ROOT)/flow/post_cts.tcl
export READOUT_SDC            = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
