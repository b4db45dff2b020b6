# Wire loads between the core's blocks: core.spice's estimates against the top cell's extraction (outside CI)

.PHONY: wire-loads

wire-loads: layout sequencer-routed
	signoff extract signoff/core.toml $(filter-out comparator,$(LAYOUT_CELLS))
	signoff extract signoff/macro.toml comparator
	$(PYTHON) scripts/wire_loads.py doc/records/wire_loads.md
