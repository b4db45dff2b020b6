# plots rules, included by the top-level Makefile; paths are relative to the project root.
# Datasheet plots in doc/plots, each from one `signoff sim` run at tt (outside CI).

PLOT_VENV := build/plots/venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python
PLOT_RUNS := build/plots/runs
PLOT_JOBS ?= 3
PLOTS := doc/plots/wake_warm.png doc/plots/wake_cold.png doc/plots/offset.png doc/plots/decision_time.png

.PHONY: plots
plots: $(PLOTS)

# matplotlib from PyPI, in a venv of the python3 first on PATH
$(PLOT_PYTHON):
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib numpy

# One run a bench, stamped with its command, date and commit for the captions.
# signoff empties the run folder first, so the stamp is kept beside it.
define plot_run
mkdir -p $(PLOT_RUNS)
@bench=$(notdir $(basename $@)); \
command="signoff sim signoff/comparator.toml $$bench --corner tt -j $(PLOT_JOBS) --out $(PLOT_RUNS)/$$bench"; \
echo "$$command"; $$command > $(PLOT_RUNS)/$$bench.log 2>&1 || { tail -20 $(PLOT_RUNS)/$$bench.log; exit 1; }; \
changes=$$(git status --porcelain --untracked-files=no | grep -q . && echo " with local changes"); \
printf 'command %s\ndate %s\ncommit %s%s\n' "$$command" "$$(date -u '+%Y-%m-%d %H:%M UTC')" \
	"$$(git rev-parse --short HEAD)" "$$changes" > $@
endef

$(PLOT_RUNS)/%.stamp: benches/%.sp
	$(plot_run)

$(PLOT_RUNS)/model.stamp: benches/model.py
	$(plot_run)

doc/plots/wake_warm.png: $(PLOT_RUNS)/wakeup.stamp scripts/plots.py | $(PLOT_PYTHON)
	mkdir -p doc/plots
	$(PLOT_PYTHON) scripts/plots.py warm $(PLOT_RUNS)/wakeup $@

doc/plots/wake_cold.png: $(PLOT_RUNS)/coldstart.stamp scripts/plots.py | $(PLOT_PYTHON)
	mkdir -p doc/plots
	$(PLOT_PYTHON) scripts/plots.py cold $(PLOT_RUNS)/coldstart $@

doc/plots/offset.png: $(PLOT_RUNS)/offset.stamp scripts/plots.py | $(PLOT_PYTHON)
	mkdir -p doc/plots
	$(PLOT_PYTHON) scripts/plots.py offset $(PLOT_RUNS)/offset $@

doc/plots/decision_time.png: $(PLOT_RUNS)/model.stamp scripts/plots.py | $(PLOT_PYTHON)
	mkdir -p doc/plots
	$(PLOT_PYTHON) scripts/plots.py decision $(PLOT_RUNS)/model $@
