# Duty-cycled comparator macro: build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test signoff check clean

all: build

include mk/sequencer.mk

build: sequencer

test:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration, whole; the results table of the README is filled from the last run
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) scripts/results_table.py README.md build/signoff/comparator/report.json; exit $$status

# the test command of the README, which CI runs
check:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory build && $(MAKE) --no-print-directory test || status=1; \
	if [ $$status = 0 ]; then for config in $(CONFIGS); do signoff run $$config || status=1; done; fi; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== wall time $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
