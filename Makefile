# PATINA-REF build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl array function test signoff ci clean

all: rtl array

# Build the sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Regenerate the unit array and require the committed copy to match
array: | build
	$(PYTHON) scripts/gen_dac_array.py build/dac_array.spice
	cmp build/dac_array.spice analog/dac_array.spice

build:
	mkdir -p build

# Run the main job: the whole circuit at the typical corner
function: rtl
	$(SIGNOFF) sim signoff/patina.toml function --corner tt --samples 0
	cat build/signoff/patina.sim.function/spec/table.md

# Test the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration, then print the open items
signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: all test signoff

clean:
	rm -rf build
