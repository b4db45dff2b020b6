# Sequencer builds: Verilator model for d_cosim and the netlist of kit cells
# Included by the top-level Makefile; paths are relative to the project root.

PDK_ROOT ?= /opt/pdk
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_RTL := rtl/sequencer.sv

.PHONY: sequencer sequencer-cosim sequencer-gates
sequencer: sequencer-cosim sequencer-gates
sequencer-cosim: build/cosim/sequencer.so
sequencer-gates: build/gates/sequencer.spice

# vlnggen names its output after a .v source and finds none among .sv files, so it writes
# ".so"; it is built in a scratch folder and renamed.
build/cosim/sequencer.so: $(SEQ_RTL) rtl/sequencer_cosim.sv mk/sequencer.mk
	rm -rf build/cosim/vlnggen
	mkdir -p build/cosim/vlnggen
	cd build/cosim/vlnggen && ngspice vlnggen -- --top-module sequencer_cosim -Wall \
		$(abspath $(SEQ_RTL) rtl/sequencer_cosim.sv) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f build/cosim/vlnggen/.so || { tail -20 build/cosim/vlnggen/vlnggen.log; exit 1; }
	mv build/cosim/vlnggen/.so $@

# abc can hang when TMPDIR points elsewhere
build/gates/sequencer.json: $(SEQ_RTL) rtl/synth.ys mk/sequencer.mk
	mkdir -p build/gates
	ln -sf $(SEQ_LIBERTY) build/gates/cells.lib
	TMPDIR=/tmp yosys -q -l build/gates/yosys.log \
		-p "read_slang --top sequencer $(SEQ_RTL); script rtl/synth.ys"

build/gates/sequencer.spice: build/gates/sequencer.json rtl/gates_to_spice.py
	python3 rtl/gates_to_spice.py $< $(SEQ_CELLS_SPICE) $@
