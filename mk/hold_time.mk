# Hold time of the warm wake, recorded in doc/records with its droop plot (outside CI)
# Included by the top-level Makefile; paths are relative to the project root.

HOLD_CORNERS ?= tt,ff_hot
HOLD_SLEEPS ?= 1m,2m,5m,10m,20m,50m,100m,200m,500m
HOLD_JOBS ?= 8
HOLD_RUNS := build/hold_time

.PHONY: hold-time
hold-time: build | $(PLOT_PYTHON)
	rm -rf $(HOLD_RUNS)
	$(PLOT_PYTHON) scripts/hold_time.py --corners $(HOLD_CORNERS) --sleeps $(HOLD_SLEEPS) --jobs $(HOLD_JOBS) \
		--runs $(HOLD_RUNS) --command "make hold-time" doc/records/hold_time.md doc/plots/hold_droop.png
