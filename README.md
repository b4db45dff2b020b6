# Duty-cycled comparator for a 10-bit SAR ADC on SKY130

This is the comparator macro of a SAR ADC that sleeps between conversion bursts. Its main figure is
wake-up: the first decision after power-down is released is correct within 200 ns. We get there by
holding the bias. Before the macro sleeps, the gate voltage of the preamplifier's tail is isolated on
a 1 pF MIM capacitor, so on release the preamplifier runs at once from the held voltage while the
beta-multiplier restarts behind it. Once the generator has settled, the hold switch joins the two
again. Every circuit is hand-written SPICE on the sky130A PDK, simulated in ngspice 45, and the
wake-up sequencer is synthesisable SystemVerilog.

```
 pd ──┬───────────────────────────────────────────────┬────────────────┐
      │          rst_n ──────┐                        │                │
 clk ─┴─► clockgate ─clk_seq─► sequencer ──► ready ───┤                │
            │  ▲               │ hold_q  latch_en  bias_pd  amp_pd     │
            │  └── latch_en ───┘   │                  │       │        │
            ▼                      ▼                  ▼       │        │
        StrongARM ◄─ preamp ◄── vbp_held ◄─ switch ◄─ bias    │        │
            │        ▲  ▲      (1 pF MIM)  (open on pd or hold_q)      │
            │      inp  inn                                   │        │
            ▼                                                 ▼        │
        NAND SR latch (set and reset blocked while pd or not ready) ◄──┘
            │
           out ──► ADC flop (sky130_fd_sc_hd__dfxtp_1), clocked on the falling edge
```

## Results

Every figure below comes from the sign-off runs named above each table, at the corners of the
specification (tt; ss, 1.7 V, -40 C; ff, 1.9 V, 85 C). The preamp, StrongARM and SR latch are drawn
and every bench of the macro simulates them extracted from their layouts (capacitance only), while
the bias generator, the hold switch, the clock gate and the sequencer stay schematic. The Netlist
column says which: `signoff` calls a run schematic whenever any cell in it is a schematic, so its
status reads "on the schematic" even where the three drawn cells were extracted, and the Netlist
column lists the cells of the run instead. The tables are written by `scripts/results_table.py` from
each run's `report.json`, `spec/table.md` and `spec/values.csv`; do not edit them by hand.

### Macro

<!-- results comparator: start -->
<!-- results comparator: end -->

The offset sigma of the schematic core, for comparison with the extracted figure above:

<!-- record offset_schematic: start -->
<!-- record offset_schematic: end -->

### Drawn core

Each drawn cell has one row of its own, from a short bench of drawn cells only, and must be clean
in DRC (the kit's KLayout and Magic decks) and match its schematic in LVS. Because the generator is
not drawn, these benches bias the preamp from one tail unit and a poly resistor (about 5 uA). The
extra corner fs_hot (fs, 1.7 V, 85 C) holds the crossing where the first-cut preamp failed.

<!-- results core: start -->
<!-- results core: end -->

<!-- layout core: start -->
<!-- layout core: end -->

Rows that are not met, and parts not built yet, are listed in `signoff/pending` with their best
figure and the reason.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sequencer's co-simulation library and kit-cell netlist, and the layouts of the drawn cells in `build/layout` |
| `make signoff` | builds everything, runs `signoff run` on each configuration in `signoff/`, and fills the results tables above |
| `make check` | the test command: builds everything from source, runs the tests of the measurement code, runs `signoff run` on each configuration, prints `signoff/pending` and its own wall time |
| `make offset-schematic` | runs the offset bench on the schematic core (30 fixed-seed samples at tt) and writes its record, `doc/records/offset_schematic.md` |
| `make layout-pictures` | draws `doc/layout/CELL.png` from each cell's GDS with the klayout module of `$PYTHON_EXE` |
| `crossings/run.sh --schematic` | runs each block's short bench at the corner crossings of `crossings/crossings.toml` (outside CI; results in `doc/crossings.rst`) |

`signoff` is a tool the project needs and does not ship: it is the sign-off command installed on the
design machines (`signoff help`). It supplies the PDK's models, corners and mismatch samples to the
benches and judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

<!-- record wall_time: start -->
<!-- record wall_time: end -->

The build needs ngspice 45 (with `ngspice vlnggen`), Verilator, Yosys with read_slang, Magic, Python 3
with NumPy, and the sky130A PDK under `$PDK_ROOT`; `signoff` itself runs KLayout and Netgen.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, one domain for analog and logic |
| inp, inn | analog input | common mode 0.2 to 0.6 V, each side driven through 2 kOhm |
| clk | input | 20 MHz, 200 ps edges |
| pd | input | power-down, asserted high, asynchronous |
| rst_n | input | sequencer reset, asserted low, asynchronous; the next release is a cold start. It must be pulsed before the release after any sleep longer than the hold time |
| out | output | decision, high when inp > inn, valid 5 ns after an enabled rising edge; sample it on the falling edge |
| ready | output | high while decisions are valid; sample it with out on the falling edge |

## Blocks

| File | Block |
|---|---|
| `spice/bias.spice` | beta-multiplier constant-gm generator with res_high_po, start-up gated off in power-down, power-down through inverters |
| `spice/hold.spice` | transmission gate with half-size dummies and a 1 pF cap_mim_m3_1 |
| `spice/preamp.spice`, `layout/preamp.tcl` | pfet_01v8_lvt input pair on low-threshold diode loads with a cross-coupled pair for gain and bleed sinks, source followers to the StrongARM, tail mirrored from the held bias; drawn |
| `spice/strongarm.spice`, `layout/strongarm.tcl` | StrongARM latch with an nfet_01v8_lvt input pair; drawn |
| `spice/srlatch.spice`, `layout/srlatch.tcl` | blocking gate, NAND SR latch and output driver; drawn |
| `spice/clockgate.spice` | kit cells: clock gated by pd, latch clock gate, buffers for the sequencer's outputs |
| `spice/core.spice` | the analog core: all of the above |
| `spice/comparator.spice` | the macro: core and sequencer |
| `rtl/sequencer.sv` | wake-up sequencer |
| `spice/sequencer_cosim.spice` | the sequencer as a Verilator co-simulation in ngspice (built by `make`) |

## Layout

The preamp, StrongARM and SR latch are drawn by short Magic scripts in `layout/`, which place the
kit's device generators and wire them on metal; `make` writes their `.mag` and `.gds` to
`build/layout`, and nothing drawn is committed. The preamp's input pair is common-centroid, its
four 10/1 fingers a side in two rows (ABBA over BAAB) with a dummy at each end, in its own n-well
with a vdd ring and a substrate ring around it. Its diode loads and cross-coupled pair form a
cross-quad, the bleed sinks sit beside their reference diode, and the six tail units, the bleed
reference and the followers' half units share one row between dummies. The two source followers are
mirror images beside the pair, each in its own n-well tied to its output. The StrongARM is
mirror-symmetric about its vertical axis with its input fingers in one row (dummy ABBA dummy), and
the SR latch is mirror-symmetric, set and reset sides alike. Areas and extracted wiring are in the table of the drawn core above.

| Preamp | StrongARM | SR latch |
|---|---|---|
| ![preamp](doc/layout/preamp.png) | ![strongarm](doc/layout/strongarm.png) | ![srlatch](doc/layout/srlatch.png) |

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner of its rows.

<!-- benches comparator: start -->
<!-- benches comparator: end -->

<!-- benches core: start -->
<!-- benches core: end -->

## Documents

`doc/design_review.rst` holds the findings of the design reviews and what covers each.
`doc/failures.rst` records each design failure met while building, with its cause and fix.
`doc/crossings.rst` holds the runs of each block's short bench at the corner crossings beyond the
specification's three corners.
