# Duty-cycled comparator macro: build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test signoff check clean offset-schematic layout-pictures pin-loads

all: build

include mk/sequencer.mk
include mk/flow.mk
include mk/layout.mk
include mk/model.mk
include mk/races.mk
include mk/plots.mk
include mk/window.mk
include mk/offset_systematic.mk
include mk/hold_time.mk
include mk/wire_loads.mk

build: sequencer layout

test:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration, whole, then the tables in the README and under doc/ from those runs
# The commit of each run is written beside its folder, so the tables name the run's commit.
RUN_STAMP = mkdir -p build/signoff; { git rev-parse --short HEAD; \
	git status --porcelain --untracked-files=no | grep -q . && echo with-local-changes; } \
	> build/signoff/$$(basename $$config .toml).commit

signoff: build
	@status=0; for config in $(CONFIGS); do $(RUN_STAMP); signoff run $$config || status=1; done; \
	$(PYTHON) scripts/results_table.py README.md $(CONFIGS); exit $$status

# the test command of the README, which CI runs
# The build's three parts (co-simulation library, flow, layout) are made side by side.
# The configurations run side by side, because the drawn core's is short and fills the cores
# that the macro's longest runs leave idle; each log is printed whole once both are done.
check:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory -j3 build && $(MAKE) --no-print-directory test || status=1; \
	if [ $$status = 0 ]; then \
		pids=""; for config in $(CONFIGS); do $(RUN_STAMP); \
			signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
		for pid in $$pids; do wait $$pid || status=1; done; \
		for config in $(CONFIGS); do cat build/$$(basename $$config .toml).log; done; fi; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== wall time $$(( $$(date +%s) - start )) s"; exit $$status

# offset sigma of the schematic core, 30 fixed-seed samples at tt, recorded beside the extracted figure
offset-schematic: build
	set -o pipefail; signoff sim signoff/comparator.toml offset --schematic | tee build/offset_schematic.log
	$(PYTHON) scripts/record_offset.py build/signoff/comparator.sim.offset/spec/values.csv doc/records/offset_schematic.md

# pictures of the drawn cells for the datasheet, with the klayout module of $$PYTHON_EXE
layout-pictures: layout
	mkdir -p doc/layout
	for cell in $(LAYOUT_CELLS); do $${PYTHON_EXE:?PYTHON_EXE names a Python with the klayout module} \
		scripts/layout_png.py build/layout/$$cell.gds doc/layout/$$cell.png || exit 1; done

# load of clk and pd on their drivers at each corner, for the datasheet
pin-loads: build
	signoff sim datasheet/datasheet.toml pins
	grep -H -E "^(clk_ff|pd_ff|rst_n_ff|ready_level) =" build/signoff/datasheet.sim.pins/spec/pins/*/run.log

clean:
	rm -rf build
