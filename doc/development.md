# Building and checking the macro

Every block is one file, and `make` builds what the benches need into `build/`.

## Files

| File | Block |
|---|---|
| `spice/bias.spice`, `layout/bias.tcl` | beta-multiplier constant-gm generator with res_high_po, start-up gated off in power-down, power-down through inverters; drawn |
| `spice/hold.spice`, `layout/hold.tcl` | transmission gate with half-size dummies and a 1 pF cap_mim_m3_1; drawn |
| `spice/preamp.spice`, `layout/preamp.tcl` | pfet_01v8_lvt input pair on low-threshold diode loads with a cross-coupled pair for gain and bleed sinks, an equaliser across the inner nodes, source followers to the StrongARM, tail mirrored from the held bias; drawn |
| `spice/strongarm.spice`, `layout/strongarm.tcl` | StrongARM latch with an nfet_01v8_lvt input pair, and the preamp equaliser's drive: a NAND of its outputs, held closed while ready is low, and a release delay of about 10 ns; drawn |
| `spice/srlatch.spice`, `layout/srlatch.tcl` | blocking gate, NAND SR latch and output driver; drawn |
| `spice/clockgate.spice`, `layout/clockgate.tcl` | kit cells: clock gated by pd, latch clock gate, buffers for the sequencer's outputs; drawn as one row with taps |
| `spice/core.spice` | the analog core: all of the above, with the wire loads between them from the top cell's extraction |
| `spice/comparator.spice`, `layout/comparator.tcl` | the macro: core and sequencer; its top cell places the drawn leaves and the sequencer's routed block, and writes the LEF |
| `rtl/sequencer.sv` | wake-up sequencer |
| `flow/` | the sequencer's ORFS configuration, constraints, pin placement and power grid, run script, and the writer of its routed netlist as SPICE |
| `model/comparator_model.sv` | real-number model of the macro around the sequencer RTL, with its decision and SAR testbenches |
| `tests/logic/` | the Verilator testbench around the model and the Icarus reset test |
| `spice/sequencer_cosim.spice` | the sequencer as a Verilator co-simulation in ngspice (built by `make`) |

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sequencer's co-simulation library, runs the sequencer through the OpenROAD flow and types its routed netlist out as kit-cell SPICE (`build/flow`), draws the layouts of the drawn cells in `build/layout`, and assembles the macro's top cell with its LEF there (`comparator.gds`, `comparator.mag`, `comparator.lef`) |
| `make signoff` | builds everything, runs `signoff run` on each configuration in `signoff/`, and fills the tables of the README, the datasheet and the sign-off runs record |
| `make check` | the test command: builds everything from source, runs the tests of the measurement code, runs `signoff run` on each configuration, prints `signoff/pending` and its own wall time |
| `make offset-schematic` | runs the offset bench on the schematic core (30 fixed-seed samples at tt) and writes its record, `doc/records/offset_schematic.md` |
| `make layout-pictures` | draws `doc/layout/CELL.png` from each cell's GDS with the klayout module of `$PYTHON_EXE` |
| `make flow` | the sequencer through the ORFS flow on sky130hd alone; its slack and violations are in `build/flow/report.txt` |
| `make model-offset` | writes the model's offset sigma, `model/offset.params`, from the offset figures of a sign-off run |
| `make sar-record` | a 10-bit SAR conversion of a slow ramp on the model with the parameters fitted at tt, written to `doc/records/sar.md` |
| `make offset-systematic` | the core's systematic offset with mismatch off at tt, with each of the preamp, StrongARM and SR latch extracted alone and all three together, written to `doc/records/systematic_offset.md` |
| `make hold-time` | warm wakes after sleeps of 1 to 500 ms with the clock stopped at tt and ff_hot, narrowed where the first decision turns wrong, written to `doc/records/hold_time.md` with its droop plot `doc/plots/hold_droop.png` |
| `make input-window` | the window bench swept over the delay of the input's step after the falling edge at each corner and common mode, written to `doc/records/input_window.md` |
| `make race-sweeps` | pd rising over a clock period and releases around a falling edge on the routed sequencer with the core, at tt, written to `doc/records/races.md` |
| `make wire-loads` | extracts the leaves and the top cell and sets the core's wire-load estimates against the top cell's wiring between blocks, written to `doc/records/wire_loads.md` (`WIRE_BEFORE=COMMIT` adds the estimates of an earlier commit) |
| `make pin-loads` | the load of clk, pd and rst_n on their drivers at each corner, for the datasheet |
| `make plots` | the datasheet's curves in `doc/plots/` (installs matplotlib for the Python that draws them) |
| `crossings/run.sh --schematic` | runs each block's short bench at the corner crossings of `crossings/crossings.toml` (outside CI; results in `doc/crossings.rst`) |

The time that `make check` takes on the design machine, and what each change to the benches did to
it, is kept in the [CI wall time](records/wall_time.md) record.

## Tools

The build needs ngspice 45 (with `ngspice vlnggen`), Verilator 5, Icarus Verilog 13, Yosys with
read_slang, OpenROAD with the ORFS flow under `$FLOW_HOME`, Magic, KLayout, GNU time, Python 3 with
NumPy, and the sky130A PDK under `$PDK_ROOT`; `signoff` itself runs KLayout and Netgen.
