# Layout of the drawn cells: Magic scripts from the kit's device generators, and the macro's top cell
# Included by the top-level Makefile after mk/flow.mk; paths are relative to the project root.

LEAF_CELLS := preamp strongarm srlatch hold bias clockgate
LAYOUT_CELLS := $(LEAF_CELLS) comparator
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout $(LAYOUT_CELLS:%=layout-%)
layout: $(LAYOUT_CELLS:%=layout-%) build/lvs/core.spice
$(foreach cell,$(LAYOUT_CELLS),$(eval layout-$(cell): build/layout/$(cell).gds))

# Magic returns 0 after a Tcl error, so the rule checks that both views were written anew.
build/layout/%.gds build/layout/%.mag: layout/%.tcl layout/save.tcl layout/shapes.tcl mk/layout.mk
	mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
		> $*.log 2>&1 < /dev/null || { tail -30 $*.log; exit 1; }
	test -s build/layout/$*.gds -a -s build/layout/$*.mag || { tail -30 build/layout/$*.log; exit 1; }

# The top cell places the leaves as drawn and the sequencer's routed block from the flow, and
# writes its LEF beside its views.
build/layout/comparator.gds build/layout/comparator.mag build/layout/comparator.lef &: layout/comparator.tcl \
		$(LEAF_CELLS:%=build/layout/%.mag) $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def mk/layout.mk
	rm -f build/layout/comparator.gds build/layout/comparator.mag build/layout/comparator.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
		> comparator.log 2>&1 < /dev/null || { tail -30 comparator.log; exit 1; }
	test -s build/layout/comparator.gds -a -s build/layout/comparator.mag -a -s build/layout/comparator.lef \
		|| { tail -30 build/layout/comparator.log; exit 1; }

# The flow's run writes its results; they exist once its report does.
$(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def: | build/flow/report.txt

# The macro's LVS schematic takes the core without its estimated wire loads, which the top cell
# draws as real wires.
build/lvs/core.spice: spice/core.spice mk/layout.mk
	mkdir -p build/lvs
	{ echo "* core without its estimated wire loads (Cw_*), typed out of spice/core.spice"; \
		grep -v '^Cw_' $<; } > $@
