# Sequencer builds: Verilator model for d_cosim and, through mk/flow.mk, the routed netlist
# Included by the top-level Makefile; paths are relative to the project root.

PDK_ROOT ?= /opt/pdk
SEQ_RTL := rtl/sequencer.sv

.PHONY: sequencer sequencer-cosim
sequencer: sequencer-cosim sequencer-routed
sequencer-cosim: build/cosim/sequencer.so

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
