# Layout of the drawn leaf cells: Magic scripts from the kit's device generators
# Included by the top-level Makefile; paths are relative to the project root.

LAYOUT_CELLS := preamp strongarm srlatch hold bias clockgate
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout $(LAYOUT_CELLS:%=layout-%)
layout: $(LAYOUT_CELLS:%=layout-%)
$(foreach cell,$(LAYOUT_CELLS),$(eval layout-$(cell): build/layout/$(cell).gds))

# Magic returns 0 after a Tcl error, so the rule checks that both views were written anew.
build/layout/%.gds build/layout/%.mag: layout/%.tcl layout/save.tcl mk/layout.mk
	mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
		> $*.log 2>&1 < /dev/null || { tail -30 $*.log; exit 1; }
	test -s build/layout/$*.gds -a -s build/layout/$*.mag || { tail -30 build/layout/$*.log; exit 1; }
