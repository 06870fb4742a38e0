# MEISA build, benches and checks

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONTROLLER := rtl/meisa_clock_gate.sv rtl/meisa_column_search.sv rtl/meisa_ctrl.sv
COSIM := build/rtl/macro_cosim.vvp build/rtl/meisa_ctrl_cosim.vvp
CORNER ?= tt

.PHONY: all rtl sim test check pending trim-corners crossings calibration-yield datasheet-plots clean

all: rtl

rtl: $(COSIM)

# d_cosim images for ngspice's Icarus bridge
build/rtl/macro_cosim.vvp: $(CONTROLLER) benches/cosim/cosim_clock.sv benches/cosim/macro_sequence.sv benches/cosim/macro_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/meisa_ctrl_cosim.vvp: $(CONTROLLER) benches/cosim/cosim_clock.sv rtl/meisa_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# the main job: the whole macro on transistors at one corner
sim: rtl layout
	signoff sim signoff/meisa.toml macro --corner $(CORNER)

test: rtl
	tclsh tests/all.tcl

check: test layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "none"

# sense amplifier trim step and range at the five corners, recorded in doc/trim_corners.md
trim-corners:
	tclsh benches/trim_corners.tcl

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES := rnm leakage sense_memory offset timing

crossings: rtl layout
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "crossing $$corner $$bench"; \
			signoff sim crossings/meisa_crossings.toml $$bench --corner $$corner --samples 0 \
				--out build/crossings/$$corner.$$bench \
				> build/crossings/$$corner.$$bench.log 2>&1 || echo "crossing $$corner $$bench failed"; \
			grep "^$$bench " build/crossings/$$corner.$$bench.log; \
		done; \
	done

clean:
	rm -rf build

# drawn core: GDS in build/layout, plots in doc
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/warh12t.gds -rd png=doc/layout_warh12t.png -rd width=500
	klayout -zz -r layout/plot.py -rd gds=build/layout/column_slice.gds -rd png=doc/layout_column_slice.png -rd width=700

# controller calibrations on the real-number model at the offset spread and step of ss and ff
calibration-yield:
	tclsh benches/calibration_yield.tcl

# datasheet curves from the last signoff run of signoff/meisa.toml, with matplotlib in a venv of
# the build
VENV := build/venv

$(VENV)/bin/python: doc/plots/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r doc/plots/requirements.txt
	touch $@

datasheet-plots: $(VENV)/bin/python
	$(VENV)/bin/python doc/plots/datasheet_plots.py
