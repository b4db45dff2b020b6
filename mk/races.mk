# races rules, included by the top-level Makefile; paths are relative to the project root.
# Gate-level race sweeps of the sequencer at tt, outside CI, recorded in doc/records/races.md.
# The netlist is the one line of races/sequencer.spice.

RACE_CONFIG := races/races.toml
RACE_NETLIST := races/sequencer.spice
RACE_RECORD := doc/records/races.md
RACE_JOBS ?= 3
RACE_RISE_PHASES := $(shell seq -s, 0 2 48)
RACE_RELEASE_PHASES := $(shell seq -s, -2 0.2 2)
RACE_SWEEPS := race_rise:build/races/race_rise:$(RACE_RISE_PHASES) \
	race_release:build/races/race_release:$(RACE_RELEASE_PHASES)

.PHONY: race-sweeps

# Each sweep runs whole even when a point fails; the record lists the failures and the rule then fails.
race-sweeps: build
	@mkdir -p build/races; start=$$(date +%s); \
	for sweep in $(RACE_SWEEPS); do \
		IFS=: read -r bench folder phases <<< "$$sweep"; \
		command="signoff sim $(RACE_CONFIG) $$bench --corner tt --at phase=$$phases -j $(RACE_JOBS) --out $$folder"; \
		echo "$$command" | tee $$folder.command; \
		$$command > $$folder.log 2>&1; echo "exit $$?" >> $$folder.log; tail -3 $$folder.log; \
	done; \
	$(PYTHON) scripts/record_races.py $(RACE_RECORD) $(RACE_NETLIST) $$(( $$(date +%s) - start )) $(RACE_SWEEPS)
