# ============================================================================
# Makefile  Build, simulate and sign off the column readout
# ============================================================================
SHELL   := bash
.SHELLFLAGS := -eo pipefail -c
BUILD   := build
CONFIG  := signoff/column.toml

.PHONY: all setup setup-plot rtl layout extract sim modeflip test tests signoff clean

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
# Layout
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/pixel.gds $(BUILD)/layout/column.gds

$(BUILD)/layout/pixel.gds: layout/pixel.tcl
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/pixel.tcl </dev/null >pixel.log 2>&1 || (cat pixel.log; exit 1)
	test -s $@

$(BUILD)/layout/column.gds: layout/core.tcl layout/colbias.tcl layout/cds.tcl layout/buffer.tcl
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/core.tcl </dev/null >column.log 2>&1 || (cat column.log; exit 1)
	test -s $@

# The pixel is simulated from Magic's extraction with m=1 on every device,
# so that the benches' m = 239 and m = 319 neighbours multiply its devices.
extract: $(BUILD)/netlist/pixel.spice

$(BUILD)/netlist/pixel.spice: $(BUILD)/layout/pixel.gds cir/pixel.spice layout/netlist.tcl
	rm -f $(BUILD)/extracted/pixel.spice
	signoff extract layout/extract.toml pixel
	tclsh layout/netlist.tcl $(BUILD)/extracted/pixel.spice $@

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
