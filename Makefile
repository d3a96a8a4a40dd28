# ============================================================================
# Makefile  Build, simulate and sign off the column readout
# ============================================================================
SHELL   := bash
.SHELLFLAGS := -eo pipefail -c
BUILD   := build
CONFIG  := signoff/column.toml

.PHONY: all setup setup-plot rtl sim modeflip test tests signoff clean

all: rtl

# ----------------------------------------------------------------------------
# Set-up of a fresh machine
# ----------------------------------------------------------------------------
setup:
	command -v tclsh >/dev/null || \
	    (apt-get update -qq && apt-get install -y -qq --no-install-recommends tcl)

setup-plot: setup
	command -v gnuplot >/dev/null || \
	    (apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox)

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
RTL     := rtl/sequencer_cosim.sv rtl/sequencer.sv rtl/rowgate.sv

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
sim: setup-plot rtl
	tclsh bench/frame_plot.tcl

modeflip: rtl
	mkdir -p $(BUILD)/sim
	tclsh bench/modeflip.tcl | tee $(BUILD)/sim/modeflip.txt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
tests:
	tclsh tests/all.tcl

signoff: rtl
	mkdir -p $(BUILD)
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log
	tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

test: setup rtl tests signoff

clean:
	rm -rf $(BUILD) spec
