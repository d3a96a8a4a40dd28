# ============================================================================
# Makefile  Build, simulate and sign off the column readout
# ============================================================================
SHELL   := bash
.SHELLFLAGS := -eo pipefail -c
BUILD   := build

.PHONY: all setup setup-plot setup-png pictures rtl layout extract sim modeflip crossings out_of_range test tests flow signoff cost clean

all: rtl

# ----------------------------------------------------------------------------
# Set-up of a fresh machine
# ----------------------------------------------------------------------------
setup:
	command -v tclsh >/dev/null && echo 'package require csv' | tclsh >/dev/null 2>&1 || \
	    (apt-get update -qq && apt-get install -y -qq --no-install-recommends tcl tcllib)

setup-plot: setup
	command -v gnuplot >/dev/null || \
	    (apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox)

# Magic draws layer colours only on a display, so the layout pictures are
# made under a virtual one.
setup-png: setup
	command -v pnmtopng >/dev/null && command -v xvfb-run >/dev/null || \
	    (apt-get update -qq && apt-get install -y -qq --no-install-recommends netpbm xvfb xauth)

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
RTL     := rtl/sequencer_cosim.sv rtl/readout.sv rtl/sequencer.sv rtl/rowdecoder.sv

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/pixel.gds $(BUILD)/layout/rowdrv.gds $(BUILD)/layout/column.gds $(BUILD)/layout/amp.gds $(BUILD)/layout/corner.gds $(BUILD)/layout/colpair.gds

$(BUILD)/layout/pixel.gds: layout/pixel.tcl
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/pixel.tcl </dev/null >pixel.log 2>&1 || (cat pixel.log; exit 1)
	test -s $@

$(BUILD)/layout/rowdrv.gds: layout/rowdrv.tcl layout/draw.tcl
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/rowdrv.tcl </dev/null >rowdrv.log 2>&1 || (cat rowdrv.log; exit 1)
	test -s $@

$(BUILD)/layout/column.gds: layout/core.tcl layout/draw.tcl layout/colbias.tcl layout/cds.tcl layout/buffer.tcl
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/core.tcl </dev/null >column.log 2>&1 || (cat column.log; exit 1)
	test -s $@

# The core's script writes the open-loop amplifier too, for the stability bench.
$(BUILD)/layout/amp.gds: $(BUILD)/layout/column.gds
	test -s $@

# The array corner places the drawn pixel and core GDS as they abut.
$(BUILD)/layout/corner.gds: layout/corner.tcl $(BUILD)/layout/pixel.gds $(BUILD)/layout/column.gds $(BUILD)/layout/rowdrv.gds
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/corner.tcl </dev/null >corner.log 2>&1 || (cat corner.log; exit 1)
	test -s $@

# The corner's script writes its two columns too.
$(BUILD)/layout/colpair.gds: $(BUILD)/layout/corner.gds
	test -s $@

MAGIC_X := xvfb-run -a magic -d XR -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

pictures: setup-png layout
	$(MAGIC_X) layout/png.tcl $(BUILD)/layout/pixel.gds pixel doc/pixel_layout.png 400 </dev/null
	$(MAGIC_X) layout/png.tcl $(BUILD)/layout/rowdrv.gds rowdrv doc/rowdrv_layout.png 400 </dev/null
	$(MAGIC_X) layout/png.tcl $(BUILD)/layout/column.gds column doc/core_layout.png 480 </dev/null
	$(MAGIC_X) layout/png.tcl $(BUILD)/layout/corner.gds corner doc/corner_layout.png 480 </dev/null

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
# One-off runs, recorded in doc/
# ----------------------------------------------------------------------------
CROSSINGS := swing settle supply_step stability buffer_range
RISE_RUN  := signoff sim signoff/fast_hot.toml settle_step --corner ff_hot_low_caplow,ss_hot_low_caplow

# Every run is recorded, a missed row too, and the target fails after the
# record is written if any run missed.
RECORD_COMMIT = $(shell git describe --always --dirty)

crossings: rtl extract $(BUILD)/layout/column.gds $(BUILD)/layout/rowdrv.gds
	mkdir -p $(BUILD)/runs
	status=0; \
	for bench in $(CROSSINGS); do \
	    signoff sim bench/crossings.toml $$bench | tee $(BUILD)/runs/crossings_$$bench.log || status=1; \
	done; \
	$(RISE_RUN) | tee $(BUILD)/runs/crossings_settle_rise.log || status=1; \
	tclsh bench/record.tcl doc/crossings.rst "Crossings" \
	    "Each block's shortest bench was run once at the crossings of process, supply and temperature that the specification's ranges allow, with the pixel and the column core extracted, on commit $(RECORD_COMMIT). The last section reads a 16 fF row after a 6 fF row at 85 C and 1.62 V with resistors and capacitors low and exactly 1 uA drawn from iref, with the row driver extracted too. Every figure below comes from the command that heads its section. In the view column, configured names the extracted netlists, the pixel's with the device multipliers that make extract adds." \
	    $(foreach bench,$(CROSSINGS),"signoff sim bench/crossings.toml $(bench)" \
	        $(BUILD)/signoff/crossings.sim.$(bench)/spec $(BUILD)/runs/crossings_$(bench).log) \
	    "$(RISE_RUN)" $(BUILD)/signoff/fast_hot.sim.settle_step/spec $(BUILD)/runs/crossings_settle_rise.log \
	    || status=1; \
	exit $$status

out_of_range: rtl extract $(BUILD)/layout/column.gds
	mkdir -p $(BUILD)/runs
	signoff sim bench/out_of_range.toml out_of_range | tee $(BUILD)/runs/out_of_range.log
	tclsh bench/record.tcl doc/out_of_range.rst "Out-of-Range Bolometers" \
	    "Three columns share one sequencer at each locked corner. Row 0 holds a normal 16 fF pixel in the first, a shorted bolometer (30 fF) in the second and an open one (0) in the third, and row 1 holds an 11 fF pixel in all three. The pixel and the column core are extracted, and configured in the view column names those netlists, the pixel's with the device multipliers that make extract adds." \
	    "signoff sim bench/out_of_range.toml out_of_range" \
	    $(BUILD)/signoff/out_of_range.sim.out_of_range/spec $(BUILD)/runs/out_of_range.log

# Datasheet runs. SIM_CORES limits the cores that each signoff sim takes.
.PHONY: transfer noise_spectrum ripple results datasheet

SIM_CORES      ?= $(shell nproc)
TRANSFER_MODEL := signoff sim signoff/column.toml model --corner tt -j $(SIM_CORES)
TRANSFER_RUN   := signoff sim bench/transfer.toml transfer -j $(SIM_CORES)
NOISE_RUN      := signoff sim signoff/column.toml noise --corner tt -j $(SIM_CORES)
RIPPLE_RUN     := signoff sim signoff/column.toml ripple --corner tt -j $(SIM_CORES)

transfer: setup-plot rtl extract $(BUILD)/layout/column.gds
	mkdir -p $(BUILD)/runs
	status=0; \
	$(TRANSFER_MODEL) | tee $(BUILD)/runs/transfer_model.log || status=1; \
	$(TRANSFER_RUN) | tee $(BUILD)/runs/transfer.log || status=1; \
	tclsh bench/transfer_plot.tcl "$(TRANSFER_RUN)" "$(TRANSFER_MODEL)" || status=1; \
	exit $$status

noise_spectrum: setup-plot extract $(BUILD)/layout/column.gds
	mkdir -p $(BUILD)/runs
	$(NOISE_RUN) | tee $(BUILD)/runs/noise_spectrum.log
	tclsh bench/noise_plot.tcl $(BUILD)/signoff/column.sim.noise/spec/noise/tt_fast_1 doc/noise_spectrum.png

# The plot is drawn even when a row is missed, against the first buffer's
# figures in doc/ripple_before.dat.
ripple: setup-plot extract $(BUILD)/layout/column.gds
	mkdir -p $(BUILD)/runs
	status=0; \
	$(RIPPLE_RUN) | tee $(BUILD)/runs/ripple.log || status=1; \
	tclsh bench/ripple_plot.tcl plot $(BUILD)/signoff/column.sim.ripple/spec doc/ripple_before.dat doc/ripple.png || status=1; \
	exit $$status

# Every row's bench in both views, each into its own folder under
# $(RESULTS). logic and flow simulate no netlist, so they run once.
# RESULT_BENCHES and RESULT_CORNERS narrow a run, for example
# make results RESULT_BENCHES=swing RESULT_CORNERS=tt.
RESULT_BENCHES := frame swing settle supply_step offset noise current stability ripple model logic flow
NO_NETLIST     := logic flow
RESULT_CORNERS :=
RESULTS        := $(BUILD)/runs/results
RESULT_FLAGS   := -j $(SIM_CORES) $(if $(RESULT_CORNERS),--corner $(RESULT_CORNERS))

results: rtl layout extract
	status=0; \
	for bench in $(RESULT_BENCHES); do \
	    tclsh bench/datasheet.tcl run signoff/column.toml $(RESULTS) extracted $$bench $(RESULT_FLAGS) || status=1; \
	    case " $(NO_NETLIST) " in *" $$bench "*) continue ;; esac; \
	    tclsh bench/datasheet.tcl run signoff/column.toml $(RESULTS) schematic $$bench $(RESULT_FLAGS) || status=1; \
	done; \
	tclsh bench/datasheet.tcl write doc/results.rst signoff/column.toml $(RESULTS) $(BUILD)/signoff/column/spec || status=1; \
	exit $$status

datasheet: transfer noise_spectrum results

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
tests:
	tclsh tests/all.tcl

# The stock flow on the readout logic, into build/flow/
flow:
	tclsh flow/flow.tcl

# Every configuration in signoff/ must end in SIGNOFF PASS or SIGNOFF OPEN.
# Each writes only under build/signoff/NAME/, so they run side by side and
# fill the cores that the column's last long runs leave idle. Each one's
# wall seconds go to build/signoff_NAME.seconds.
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

signoff: rtl layout extract
	mkdir -p $(BUILD)
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( start=$$(date +%s); \
	      signoff run $$config > $(BUILD)/signoff_$$name.log 2>&1; \
	      echo $$(( $$(date +%s) - start )) > $(BUILD)/signoff_$$name.seconds ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat $(BUILD)/signoff_$$name.log; \
	    tail -n 1 $(BUILD)/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	exit $$status

test: setup rtl layout extract tests signoff

# Runs and CPU seconds of each bench of the last sign-off
cost:
	tclsh bench/cost.tcl $(BUILD)/signoff

clean:
	rm -rf $(BUILD) spec
