# flow rules, included by the top-level Makefile; paths are relative to the project root.

FLOW_RESULTS := build/flow/results/sky130hd/sequencer/base
FLOW_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Port order of rtl/sequencer.sv, which the benches' instances follow
SEQ_PORTS := clk_seq pd rst_n ready latch_en hold_q bias_pd amp_pd

.PHONY: flow sequencer-routed
flow: build/flow/report.txt
sequencer-routed: build/flow/sequencer.spice

# run.sh empties its work folder, so the report and the netlist are always of one run
build/flow/report.txt: rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/pdn.tcl flow/io.tcl flow/run.sh flow/report.tcl \
		flow/figures.py mk/flow.mk
	mkdir -p build/flow
	set -o pipefail; flow/run.sh build/flow | tee $@.partial
	mv $@.partial $@

build/flow/sequencer.json: build/flow/report.txt flow/netlist.ys
	test -f $(FLOW_RESULTS)/6_final.v
	ln -sf $(FLOW_LIBERTY) build/flow/cells.lib
	yosys -q -l build/flow/yosys.log -s flow/netlist.ys

build/flow/sequencer.spice: build/flow/sequencer.json flow/gates_to_spice.py
	python3 flow/gates_to_spice.py --ports "$(SEQ_PORTS)" $< $(FLOW_CELLS_SPICE) $@
