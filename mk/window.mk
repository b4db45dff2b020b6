# Input timing window of the core, recorded in doc/records (outside CI)
# Included by the top-level Makefile; paths are relative to the project root.

WINDOW_DELAYS ?= 0,2n,4n,6n,8n,9n,10n,11n,12n,13n,14n
WINDOW_JOBS ?= 8
WINDOW_RUNS := build/input_window

.PHONY: input-window
input-window: layout
	signoff sim datasheet/datasheet.toml window --corner tt,ss_cold,ff_hot --at cm=0.2,0.6 \
		--at delay=$(WINDOW_DELAYS) -j $(WINDOW_JOBS) --out $(WINDOW_RUNS)
	$(PYTHON) scripts/record_window.py $(WINDOW_RUNS)/spec/window doc/records/input_window.md "make input-window"
