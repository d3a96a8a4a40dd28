# ============================================================================
# Makefile  Build, simulate and sign off the column readout
# ============================================================================
SHELL   := bash
BUILD   := build
CONFIG  := signoff/column.toml

.PHONY: all rtl sim test tests signoff clean

all: rtl

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
RTL     := rtl/sequencer_cosim.sv rtl/sequencer.sv rtl/rowgate.sv

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

clean:
	rm -rf $(BUILD) spec
