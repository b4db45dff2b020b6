# Systematic offset of the core by extracted blocks, recorded in doc/records (outside CI)

OFFSET_CASES ?= schematic preamp strongarm srlatch preamp+strongarm+srlatch
OFFSET_LABEL ?= After the layout repairs
OFFSET_RECORD ?= doc/records/systematic_offset.md
OFFSET_RUNS := build/offset_systematic

.PHONY: offset-systematic

# Every case runs even after one has failed, so that the log names each failure; no record is
# written then. A block named in a case is extracted from build/layout, the others stay schematic.
offset-systematic: layout
	@status=0; mkdir -p $(OFFSET_RUNS); \
	for case in $(OFFSET_CASES); do \
		layouts=""; for block in $(LEAF_CELLS); do \
			case "+$$case+" in *"+$$block+"*) layouts="$$layouts -D $${block}_layout=build/layout/$$block.mag";; esac; done; \
		command="signoff sim offset/systematic.toml offset_systematic --corner tt --at cm=0.2,0.6"; \
		command="$$command -j 2 --out $(OFFSET_RUNS)/$$case$$layouts"; \
		echo "$$command"; \
		$$command > $(OFFSET_RUNS)/$$case.log 2>&1 || { echo "case $$case failed:"; tail -20 $(OFFSET_RUNS)/$$case.log; status=1; }; \
	done; \
	if [ $$status != 0 ]; then echo "offset-systematic: a case failed, so no record is written"; exit 1; fi; \
	$(PYTHON) scripts/systematic_offset.py --label "$(OFFSET_LABEL)" \
		--command "make offset-systematic OFFSET_LABEL='$(OFFSET_LABEL)' OFFSET_CASES='$(OFFSET_CASES)'" \
		--runs $(OFFSET_RUNS) $(OFFSET_RECORD) $(OFFSET_CASES)
