* Sequencer of the race benches: the routed netlist of kit cells
.include $ROOT/build/flow/sequencer.spice
