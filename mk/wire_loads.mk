# Wire loads between the core's blocks: core.spice's estimates against the top cell's extraction (outside CI)

# WIRE_BEFORE names a commit whose estimates are set beside the present ones.
WIRE_BEFORE ?=
.PHONY: wire-loads

wire-loads: layout sequencer-routed
	signoff extract signoff/core.toml $(LEAF_CELLS)
	signoff extract signoff/macro.toml comparator
	$(PYTHON) scripts/wire_loads.py $(if $(WIRE_BEFORE),--before $(WIRE_BEFORE)) \
		--command "make wire-loads$(if $(WIRE_BEFORE), WIRE_BEFORE=$(WIRE_BEFORE))" doc/records/wire_loads.md
