# PATINA-REF build and checks

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sequencer-cells array layout layout-rules layout-plot datasheet-plots model-sweeps function crossings crossings-whole vdda-dip flow logic test signoff linearity-check ci clean

all: rtl sequencer-cells array layout

# Build the sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Synthesise the sequencer onto the kit's cells for the supply bench
sequencer-cells: build/sequencer_cells.spice

build/sequencer_cells.spice: rtl/sequencer.sv scripts/synth_sequencer.py
	$(PYTHON) scripts/synth_sequencer.py $@

# Regenerate the unit array and require the committed copy to match
array: | build
	$(PYTHON) scripts/gen_dac_array.py build/dac_array.spice
	cmp build/dac_array.spice analog/dac_array.spice

build:
	mkdir -p build

# Draw the bandgap core with the kit's cells
layout: build/layout/bandgap.gds

build/layout/bandgap.gds: scripts/layout_bandgap.py
	$(PYTHON_EXE) scripts/layout_bandgap.py $@

# Run the own layout rules on the drawn core
layout-rules: layout
	$(PYTHON) scripts/own_rules.py build/layout/bandgap.gds bandgap build/layout/own_rules.lyrdb

# Redraw the layout picture in doc/
layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/layout/bandgap.gds doc/bandgap_layout.png

# Redraw the datasheet plots from the run folders of the last signoff run
RUN_LABEL ?= signoff run
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/patina/spec build/model_sweeps doc "$(RUN_LABEL)"

# Sweep the model over every code, temperature and many mismatch draws, from
# the parameter files that the last signoff run's model bench wrote
model-sweeps:
	$(PYTHON) scripts/model_sweeps.py build/model_sweeps build/signoff/patina/spec/model

# Run the main job: the whole circuit at the typical corner
function: rtl
	$(SIGNOFF) sim signoff/patina.toml function --corner tt --samples 0
	cat build/signoff/patina.sim.function/spec/table.md

# Run each block's shortest benches at the crossings of the ranges, outside CI
CROSSING_BENCHES := bandgap startup loop_bandgap loop_reference fullscale level_shifter switch_driver
CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_hot,ff_cold,ss_mos_bcs,ff_mos_wcs
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# Run the whole-circuit benches at the two main crossings, outside CI
crossings-whole: rtl sequencer-cells layout
	$(SIGNOFF) sim crossings/crossings.toml wakeup function supply --corner ss_cold_3v6,ff_hot_3v0 --samples 0 -j 2 --out build/crossings_whole
	cat build/crossings_whole/spec/table.md

# Run the VDDA dip bench, outside CI
VDDA_DIP_CORNERS ?= tt
vdda-dip: rtl layout
	$(SIGNOFF) sim crossings/crossings.toml vdda_dip --corner $(VDDA_DIP_CORNERS) --samples 0 -j 1 --out build/vdda_dip
	cat build/vdda_dip/spec/table.md

# Run the sequencer through the stock OpenROAD flow
flow:
	bash flow/run_flow.sh

# Build and run the model's Icarus benches
logic:
	bash tb/run_logic.sh build/logic

# Test the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Measure the linearity draws that the last signoff run voided, from their
# restarted walks or else a rerun with the deck's own step control, and fail
# on a draw with no value or over 1.0 LSB
linearity-check:
	$(PYTHON) scripts/linearity_check.py build/signoff/patina build/linearity_check

# Run every sign-off configuration, then print the open items
signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: all test layout-rules signoff linearity-check

clean:
	rm -rf build
