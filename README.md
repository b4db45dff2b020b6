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
            │        ▲  ▲  ▲   (1 pF MIM)  (open on pd or hold_q)      │
            │      inp inn └── equalise (until release)       │        │
            ▼                                                 ▼        │
        NAND SR latch (set and reset blocked while pd or not ready) ◄──┘
            │
           out ──► ADC flop (sky130_fd_sc_hd__dfxtp_1), clocked on the falling edge
```

## Results

Every figure below comes from the sign-off runs named above each table, at the corners of the
specification (tt; ss, 1.7 V, -40 C; ff, 1.9 V, 85 C). All six analog leaves are drawn (bias
generator, hold switch and capacitor, preamp, StrongARM, SR latch and clock gate), and every bench
of the macro simulates them extracted from their layouts (capacitance only). The sequencer runs as
its RTL in co-simulation, and the benches' own drivers and capture flops are kit cells from their
schematics. `signoff` calls a run schematic whenever any cell in it is a schematic, so its status
reads "on the schematic" even where every leaf was extracted, and the Netlist column lists the
extracted cells of the run instead. The tables are written by `scripts/results_table.py` from
each run's `report.json`, `spec/table.md` and `spec/values.csv`; do not edit them by hand.

### Macro

<!-- results comparator: start -->
Run: `signoff run signoff/comparator.toml` of 2026-12-25 09:23 UTC on commit 6a5db25 with local changes, verdict SIGNOFF PASS.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | wrong or missing decisions as the flop captures them, and out changes while ready is low, over cold start, sleep, held-bias wake-up and reconnection | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| function | wrong or missing decisions as the flop captures them, and out changes while ready is low, over cold start, sleep, held-bias wake-up and reconnection | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| decision_time | clock edge to output, 1 mV input of either sign, extracted core | at most 5 | 1.4971 | ns | ss_cold cm=0.6 temp=85 vdd=1.7 | 0.9527 | 1.4971 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| offset_sigma | input offset, no trim, fixed-seed mismatch | at most 4 | 2.3525 | mV | tt cm=0.2, sigma of 30 samples | 2.35 | 2.3525 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| noise | input-referred estimate from .noise of the preamplifier over its bandwidth, latch referred back through its gain | at most 0.8 | 0.21555 | mV rms | ff_hot cm=0.2 temp=85 | 0.18246 | 0.21555 | met on the schematic | extracted bias, hold, preamp, strongarm |
| wakeup | held bias, after 5 us of power-down, 2 mV input: release to the first correct decision after ready | at most 200 | 75.43 | ns | ss_cold cm=0.2 temp=85 | 75.003 | 75.43 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| cold_start | bias generator from power-down with no held bias: release to the first correct decision after ready | at most 2 | 0.67523 | us | ss_cold | 0.67501 | 0.67523 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| active_current | supply current at 20 MHz, logic included | at most 110 | 68.176 | uA | tt | 68.176 | 68.176 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| powerdown_current | supply current in power-down, clock running, logic included, external flop excluded | at most 200 | 10.6 | nA | ff_hot | 2.6145 | 10.6 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| bias_startup | bias generator loaded as in the macro, the worse of a plain supply ramp and a power-down release at 90% of the supply: from that point to bias current within 5% of its final value | at most 2 | 0.20882 | us | ss_cold temp=-40 | 0.13717 | 0.20882 | met on the schematic | extracted bias, hold |
| model_agreement | model decision time at 1 mV against the extracted core, parameters fitted at other input sizes | at most 20 | 10.722 | % | ss_cold | 5.149 | 10.722 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| logic_bench | logic_bench | at most 0 | 0 | failures | tt | 0 | 0 | met | no SPICE netlist (logic or flow) |
| flow_setup_slack | flow_setup_slack | at least 0 | 11.954 | ns | tt | 11.954 | 11.954 | met | no SPICE netlist (logic or flow) |
| flow_hold_slack | flow_hold_slack | at least 0 | 0.1874 | ns | tt | 0.1874 | 0.1874 | met | no SPICE netlist (logic or flow) |
| flow_violations | flow_violations | at most 0 | 0 | violations | tt | 0 | 0 | met | no SPICE netlist (logic or flow) |
| offset_sigma_stretch | offset_sigma_stretch | at most 2 | 2.3525 | mV | tt cm=0.2, sigma of 30 samples | 2.35 | 2.3525 | missed on the schematic (stretch) | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| wakeup_stretch | wakeup_stretch | at most 100 | 75.43 | ns | ss_cold cm=0.2 temp=85 | 75.003 | 75.43 | met on the schematic (stretch) | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| bias_restart | warm restart of the generator with the hold switch open: bias_pd release to the branch current (read across the resistor) within 1% of its settled value, in 50 ns clock cycles | at most 10 | 1 | cycles | tt | 1 | 1 | met on the schematic | extracted bias, hold |
| hold_droop | change of the held bias over 5 us of power-down, from 200 ns after the switch opens, with the preamp and the StrongARM in precharge on it, input common mode at 0.2 or 0.6 V or moved between them | at most 2 | 0.2632 | mV | ff_hot temp=85 | 0.1568 | 0.2632 | met on the schematic | extracted bias, hold, preamp, strongarm |
| hold_step | held bias 200 ns after a warm release against its value before entry, the preamp on it and the input common mode at 0.2 or 0.6 V or moved between them in the sleep, and the excursion within 200 ns of the switch closing; the worse | at most 5 | 0.9078 | mV | tt | 0.8743 | 0.9078 | met on the schematic | extracted bias, hold, preamp, strongarm |
| bias_loop_gain | gain around the generator's positive-feedback loop at its operating point, from the small-signal conductance seen at vbp_gen | at most 1 | 0.46528 | A/A | ss_cold temp=-40 | 0.45081 | 0.46528 | met on the schematic | extracted bias, hold |
| preamp_gain | small-signal differential gain from the real bias, loaded by the StrongARM in precharge, inputs through 2 kOhm | at least 4 | 7.1232 | V/V | ff_hot cm=0.2 | 7.1232 | 10.346 | met on the schematic | extracted bias, hold, preamp, strongarm |
| preamp_hysteresis | difference of the input trip points of a slow rising and falling sweep (5 mV/us), where the output difference crosses zero | at most 0.2 | 0.08094 | mV | ss_cold cm=0.6 | 0.04912 | 0.08094 | met on the schematic | extracted bias, hold, preamp, strongarm |
| preamp_settle | amp_pd falling to the output difference within 10% of its settled response to a 2 mV input | at most 25 | 23.171 | ns | ss_cold cm=0.6 | 14.008 | 23.171 | met on the schematic | extracted bias, hold, preamp, strongarm |
| recovery_errors | wrong or missing decisions of the core (StrongARM resolved before the falling edge, and the flop's capture) for 1 mV of either sign right after 400 mV or 100 mV of the other sign, after 100 mV of the same sign, and after 0 V or 50 uV that follow 100 mV, with the 400 mV and 100 mV decisions themselves, each input moving at the falling edge through 2 kOhm | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| recovery_time | worst delay from clk to out, both at half the supply, of the 1 mV decisions of the recovery bench that move out | at most 5 | 1.3597 | ns | ss_cold cm=0.6 | 1.038 | 1.3597 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| sar_errors | wrong or missing decisions of the core in three 10-bit conversions back to back, residues from an ideal DAC of 1 V differential full scale with inputs 1 mV from the 255/256 and 767/768 transitions and 1.2 mV below the 511/512 transition. Residues under 1 mV are not judged. | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| model_tdec_1mv | decision time of the model at 1 mV, from t0 and tau fitted to the extracted core at 10 and 100 mV | at most 5 | 1.212 | ns | ss_cold | 0.985 | 1.212 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
<!-- results comparator: end -->

The offset sigma of the schematic core, for comparison with the extracted figure above:

<!-- record offset_schematic: start -->
Offset sigma on the schematic core: 2.999 mV at worst (2.991 mV at tt cm=0.2, sigma of 30 samples, 2.999 mV at tt cm=0.6, sigma of 30 samples), from `signoff sim signoff/comparator.toml offset --schematic` of 2026-12-24 09:02 UTC on commit 9111e1e with local changes. Written by `make offset-schematic` (scripts/record_offset.py).
<!-- record offset_schematic: end -->

### Drawn leaves

Each drawn cell has one row of its own, from a short bench of drawn cells only, and must be clean
in DRC (the kit's KLayout and Magic decks) and match its schematic in LVS. The preamp and latch
benches bias the preamp from one tail unit and a poly resistor (about 5 uA), so that each bench
holds its own block and its next stage only. The
extra corner fs_hot (fs, 1.7 V, 85 C) holds the crossing where the first-cut preamp failed.

<!-- results core: start -->
Run: `signoff run signoff/core.toml` of 2026-12-25 09:16 UTC on commit 6a5db25 with local changes, verdict SIGNOFF PASS.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| preamp_gain_drawn | small-signal differential gain of the drawn preamp from a bench bias of about 5 uA a unit, loaded by the drawn StrongARM in precharge, inputs through 2 kOhm | at least 4 | 6.0462 | V/V | fs_hot cm=0.2 | 6.0462 | 10.608 | met | extracted preamp, strongarm |
| preamp_gain_fs | gain of the drawn preamp at fs, 85 C, 1.7 V and 0.2 V of input common mode | at least 4 | 6.0462 | V/V | fs_hot cm=0.2 | 6.0462 | 6.0462 | met | extracted preamp, strongarm |
| strongarm_decision | latch clock edge to a full-swing output difference of the drawn StrongARM, 1 mV at the preamp's input of either sign, loaded by the SR latch | at most 2.5 | 0.93726 | ns | fs_hot cm=0.2 vdd=1.7 | 0.42344 | 0.93726 | met | extracted preamp, srlatch, strongarm |
| srlatch_delay | StrongARM output crossing half the supply to out crossing half the supply, drawn SR latch loaded by the flop and 10 fF | at most 1 | 0.521 | ns | ss_cold vdd=1.7 | 0.365 | 0.521 | met | extracted preamp, srlatch, strongarm |
| hold_cell_step | largest excursion of the held node within 200 ns of the drawn switch opening, against its level before, the drawn preamp running on it and the generator's output stage clamped to vdd 0.5 ns after the switch | at most 5 | 0.59607 | mV | ff_hot cm=0.2 | 0.51021 | 0.59607 | met | extracted hold, preamp, strongarm |
| hold_cell_droop | change of the held node over the 5 us that follow, with vdd on vbp_gen across the open switch | at most 2 | 0.0837 | mV | ff_hot cm=0.2 | 0.0065 | 0.0837 | met | extracted hold, preamp, strongarm |
| bias_unit_current_drawn | current that one pfet_01v8 unit of 4/1 with its drain at 0.9 V mirrors from vbp_gen of the drawn generator, averaged from 4 to 4.5 us after bias_pd falls, with a 1 pF kit MIM from vdd and seven more units on vbp_gen | at least 3.5, at most 9 | 3.6959 | uA | ss_cold | 3.6959 | 6.7825 | met | extracted bias |
| clock_path_delay | clk crossing half the supply to clk_latch crossing half the supply, the worse of the rising and falling edges, drawn clock gate loaded by the drawn StrongARM, ten dfrtp_1 clock pins and wire | at most 0.8 | 0.719 | ns | ss_cold | 0.40913 | 0.719 | met | extracted clockgate, strongarm |
<!-- results core: end -->

<!-- layout core: start -->
Run: `signoff run signoff/core.toml` of 2026-12-25 09:16 UTC on commit 6a5db25 with local changes, verdict SIGNOFF PASS.

| Cell | Area | Wiring capacitance |
|---|---|---|
| bias | 729.0 um2 | 81.1 fF |
| clockgate | 76.3 um2 | 28.8 fF |
| hold | 732.3 um2 | 73.3 fF |
| preamp | 1445.8 um2 | 225.0 fF |
| srlatch | 143.9 um2 | 35.9 fF |
| strongarm | 212.3 um2 | 42.6 fF |
<!-- layout core: end -->

Rows that are not met, and parts not built yet, are listed in `signoff/pending` with their best
figure and the reason.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sequencer's co-simulation library, runs the sequencer through the OpenROAD flow and types its routed netlist out as kit-cell SPICE (`build/flow`), and draws the layouts of the drawn cells in `build/layout` |
| `make signoff` | builds everything, runs `signoff run` on each configuration in `signoff/`, and fills the results tables above |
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
| `make pin-loads` | the load of clk, pd and rst_n on their drivers at each corner, for the datasheet |
| `make plots` | the datasheet's curves in `doc/plots/` (installs matplotlib for the Python that draws them) |
| `crossings/run.sh --schematic` | runs each block's short bench at the corner crossings of `crossings/crossings.toml` (outside CI; results in `doc/crossings.rst`) |

`signoff` is a tool the project needs and does not ship: it is the sign-off command installed on the
design machines (`signoff help`). It supplies the PDK's models, corners and mismatch samples to the
benches and judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

<!-- record wall_time: start -->
In the clean-clone CI run of commit 6a5db25 (`bash .ci/run` with an empty HOME, 2026-12-25), the whole of `make check` took 587 s on the machine of 8 cores, as printed by the command itself: 467 s for the macro's rows and 63 s for its three planted faults, with the drawn leaves' configuration (128 s of rows and 7 s for its two faults) running beside them, and the rest for the build and the unit tests. That run was the first with all six leaves extracted in every bench of the macro; drawing the bias generator, the hold block and the clock gate added no time that stands out from the spread between runs, and their three benches in the drawn leaves' configuration take about 2 run-minutes at each corner.

In the clean-clone CI run of commit 1e904d2 (`bash .ci/run` with an empty HOME, 2026-12-25), the whole of `make check` took 677 s on the machine of 8 cores, as printed by the command itself: 548 s for the macro's rows and 62 s for its three planted faults, with the drawn core's configuration (65 s of rows) running beside them, and the rest for the build and the unit tests. That run added the recovery and SAR benches (six runs each) and eleven edges to the model bench. Its function bench took 3.8 min for its longest run, against 9.6 min in the run of 33cc892 with the same deck, so the machine itself ran that day at about two and a half times its earlier speed, and the figure below for 33cc892 is the better guide to a slow day. The benches added here took 5.3 run-minutes in this run; at the speed of the run of 33cc892 that would be about 13 run-minutes, under 2 minutes of wall time with eight runs at once.

In the clean-clone CI run of commit 33cc892 (`bash .ci/run` with an empty HOME, 2026-12-24), the whole of `make check` took 1406 s on the machine of 8 cores, as printed by the command itself: about 110 s of build and unit tests, 1192 s for the macro's rows and 103 s for its three planted faults, with the drawn core's configuration (158 s of rows) running beside them. That is within the 30 minutes that CI aims at. The same benches took 1486 s in the CI run of fa18448, which changed only documents and comments, and those of attempt 5 took 1483 s and 1626 s in two runs (attempts 5 and 6), so a run on this machine varies by about a tenth from one to the next.

| Attempt | Commit | Change | make check |
|---|---|---|---|
| 1 | e9a8700 | 5 ns maximum step in the long benches, the two configurations side by side | 2122 s |
| 2 | 8c217ff | reltol 1e-3 in the function, wakeup and coldstart benches (a function run 750 to 790 s in place of 1000 to 1205 s); the model, logic and flow benches, three faults and the flow in the build added in the same run | 2701 s |
| 3 | 9b1d1fd | the decision and model benches measure from 1 us in place of 2.6 us (the same decision times to 1 ps at ss_cold, tt and ff_hot) | 2501 s |
| 4 | c90c9c2 | trtol 7 in the co-simulation benches, current windows of ten periods from 1.1 us and from 0.97 us after entry, offset bisection in eight steps read at the second edge, the build's parts side by side | 1541 s, but the function row failed at ss_cold (design failures, Co-simulation benches at trtol 7 flipped a decision) |
| 5 | 8dd6074 | trtol 1 again; the KLU solver in the transient benches; the decision and model benches measure from 0.5 us | 1483 s |
| 6 | 6ac68d6 | the benches of attempt 5, with documents changed | 1626 s |
| 7 | 33cc892 | the function bench's bursts cut to what each case needs (25.2 us in place of 28.6 us, 176 decisions in place of 244; in scratch runs of the three new decks on 6ac68d6 with local changes: at tt, cm 0.2 the same 25 pd and ready edges as the CI run of 6ac68d6 within 1 ps, and its 171 out edges outside the cut stretches within 7 ps); the wakeup bench sleeps 1.3 us after the cold release and 0.5 us after the first wake (the same wake-up times to 0.5 ps at ss_cold, cm 0.2, and the held bias before each sleep within 10 uV); the decision bench reads ten edges (1.2435 ns at ss_cold, -40 C, cm 0.2, as before) | 1406 s |
| 8 | 1e904d2 | recovery bench and SAR bench added (rows recovery_errors, recovery_time, sar_errors), model bench with falling sizes; the equaliser and its release delay in the circuits | 677 s |
| 9 | 6a5db25 | every leaf drawn and simulated extracted in the macro (bias generator, hold block and clock gate added); the drawn leaves' configuration gained three benches at four corners and one fault | 587 s |

signoff starts the rows in the order of the locked limits, eight runs at a time, and a run takes about 2.4 times as long with eight beside it as with three, so the whole is set by the run-seconds of work. In the run of 33cc892 the macro's rows took about 8,900 run-seconds: the function bench 3346 (six runs), the offset bench 2164 (60 runs), the wakeup bench 842 (six runs), the current bench 802 (three runs, which start late by the row order and end last) and the decision bench 625 (twelve runs).
<!-- record wall_time: end -->

The build needs ngspice 45 (with `ngspice vlnggen`), Verilator 5, Icarus Verilog 13, Yosys with
read_slang, OpenROAD with the ORFS flow under `$FLOW_HOME`, Magic, KLayout, GNU time, Python 3 with
NumPy, and the sky130A PDK under `$PDK_ROOT`; `signoff` itself runs KLayout and Netgen.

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
| `spice/bias.spice`, `layout/bias.tcl` | beta-multiplier constant-gm generator with res_high_po, start-up gated off in power-down, power-down through inverters; drawn |
| `spice/hold.spice`, `layout/hold.tcl` | transmission gate with half-size dummies and a 1 pF cap_mim_m3_1; drawn |
| `spice/preamp.spice`, `layout/preamp.tcl` | pfet_01v8_lvt input pair on low-threshold diode loads with a cross-coupled pair for gain and bleed sinks, an equaliser across the inner nodes, source followers to the StrongARM, tail mirrored from the held bias; drawn |
| `spice/strongarm.spice`, `layout/strongarm.tcl` | StrongARM latch with an nfet_01v8_lvt input pair, and the preamp equaliser's drive: a NAND of its outputs and a release delay of about 10 ns; drawn |
| `spice/srlatch.spice`, `layout/srlatch.tcl` | blocking gate, NAND SR latch and output driver; drawn |
| `spice/clockgate.spice`, `layout/clockgate.tcl` | kit cells: clock gated by pd, latch clock gate, buffers for the sequencer's outputs; drawn as one row with taps |
| `spice/core.spice` | the analog core: all of the above |
| `spice/comparator.spice` | the macro: core and sequencer |
| `rtl/sequencer.sv` | wake-up sequencer |
| `flow/` | the sequencer's ORFS configuration, constraints and run script, and the writer of its routed netlist as SPICE |
| `model/comparator_model.sv` | real-number model of the macro around the sequencer RTL, with its decision and SAR testbenches |
| `tests/logic/` | the Verilator testbench around the model and the Icarus reset test |
| `spice/sequencer_cosim.spice` | the sequencer as a Verilator co-simulation in ngspice (built by `make`) |

## Layout

Every analog leaf is drawn by a short Magic script in `layout/`, which places the kit's device
generators (or, for the clock gate, the kit's standard cells) and wires them on metal; `make` writes their `.mag` and `.gds` to
`build/layout`, and nothing drawn is committed. The preamp's input pair is common-centroid, its
four 10/1 fingers a side in two rows (ABBA over BAAB) with a dummy at each end, in its own n-well
with a vdd ring and a substrate ring around it. Its diode loads and cross-coupled pair form a
cross-quad, the bleed sinks sit beside their reference diode, and the six tail units, the bleed
reference and the followers' half units share one row between dummies. The two source followers are
mirror images beside the pair, each in its own n-well tied to its output. The StrongARM is
mirror-symmetric about its vertical axis with its input fingers in one row (dummy ABBA dummy), and
the SR latch is mirror-symmetric, set and reset sides alike.

The bias generator's 1:4 NMOS pair is ten 5/1 fingers in one row, B B A B B B B A B B between
dummies, each finger on its own diffusion because the two devices' sources differ (vss and the
resistor). Its PMOS mirror is two units drawn exactly as the preamp's tail units (4/1, one finger,
the same orientation) between dummies, so the tail mirrors the generator's branch current. The
resistor is one straight res_high_po_0p69 strip of 21.07 um with a dummy strip on each side, and
the start-up and power-down devices sit beside the mirror, away from the pair. The hold block is
a 22.2 um square of cap_mim_m3_1, its top plate (metal4) on vbp_held and its bottom plate (metal3)
on vdd, with the transmission gate, its half-size dummies and the hold inverter in a band below.
vbp_held leaves the top plate on metal4, away from hold and hold_n. The clock gate is one row of kit
cells between taps, with and2_4, dlclkp_1 and clkbuf_4 side by side so that the clock path is as
short as the row allows. Areas and extracted wiring are in the table of the drawn leaves above.

| Preamp | StrongARM | SR latch |
|---|---|---|
| ![preamp](doc/layout/preamp.png) | ![strongarm](doc/layout/strongarm.png) | ![srlatch](doc/layout/srlatch.png) |

| Bias generator | Hold switch and capacitor | Clock gate |
|---|---|---|
| ![bias](doc/layout/bias.png) | ![hold](doc/layout/hold.png) | ![clockgate](doc/layout/clockgate.png) |

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner of its rows.

<!-- benches comparator: start -->
Run: `signoff run signoff/comparator.toml` of 2026-12-25 09:23 UTC on commit 6a5db25 with local changes, verdict SIGNOFF PASS. Times are wall times of runs that shared the machine's cores.

| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |
|---|---|---|---|---|---|
| function | Comparator macro function: cold start, sleep, held-bias wake-up, reconnection and power-down races | function_typical, function | 6 | 19.8 min | 3.4 min |
| decision | Decision time of the core from the clock edge to out, 1 mV alternating in sign | decision_time | 12 | 4.4 min | 0.7 min |
| offset | Input offset of the core by bisection on a DC differential input | offset_sigma, offset_sigma_stretch | 60 | 11.1 min | 0.2 min |
| noise | Input-referred noise of the preamplifier and StrongARM, an estimate from .noise | noise | 6 | 1.4 min | 0.2 min |
| wakeup | Comparator macro held-bias wake-up after 5 us of power-down, released after and before a falling edge | wakeup, wakeup_stretch | 6 | 4.2 min | 0.7 min |
| coldstart | Comparator macro cold start of the bias generator, held node starting at vdd and at vss | cold_start | 3 | 2.0 min | 0.8 min |
| current | Comparator macro supply current, active at 20 MHz and in power-down with the clock running | active_current, powerdown_current | 3 | 7.1 min | 2.4 min |
| startup | Bias generator start-up: power-down release at 90% of a supply ramp, plain ramp, cold starts, loop gain | bias_startup, bias_loop_gain | 6 | 0.4 min | 0.1 min |
| preamp | Preamplifier gain, hysteresis, settling and headroom from the real bias | preamp_gain, preamp_hysteresis, preamp_settle | 6 | 0.2 min | 0.0 min |
| restart | Warm restart of the bias generator behind an open hold switch | bias_restart | 3 | 0.0 min | 0.0 min |
| hold | Bias hold with the preamp as its load: steps at entry, droop, the held bias after a warm wake | hold_droop, hold_step | 6 | 0.7 min | 0.1 min |
| recovery | Overdrive recovery of the core: 1 mV decisions right after 400 mV, 100 mV, 0 V and 50 uV | recovery_errors, recovery_time | 6 | 2.8 min | 0.5 min |
| sar | Three 10-bit SAR conversions on the core, residues of an ideal DAC moving in at each falling edge | sar_errors | 6 | 2.2 min | 0.4 min |
| model | Fits the comparator model to the extracted core at one corner and compares them at 1 mV. | model_agreement, model_tdec_1mv | 3 | 1.9 min | 0.7 min |
| logic | Logic testbenches: the model bench in Verilator and the reset test in Icarus, in $SIGNOFF_DIR | logic_bench | 1 | 0.2 min | 0.2 min |
| flow | Sequencer through the ORFS flow on sky130hd: flow/run.sh [WORK], default build/flow | flow_setup_slack, flow_hold_slack, flow_violations | 1 | 1.2 min | 1.2 min |
<!-- benches comparator: end -->

<!-- benches core: start -->
Run: `signoff run signoff/core.toml` of 2026-12-25 09:16 UTC on commit 6a5db25 with local changes, verdict SIGNOFF PASS. Times are wall times of runs that shared the machine's cores.

| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |
|---|---|---|---|---|---|
| preamp | Drawn preamplifier alone: gain, hysteresis, settling and headroom from a bench bias | preamp_gain_drawn, preamp_gain_fs | 8 | 0.2 min | 0.0 min |
| strongarm | StrongARM decision time behind the real preamp, loaded by the SR latch and the ADC's flop | strongarm_decision | 8 | 5.4 min | 0.7 min |
| srlatch | SR latch delay behind the StrongARM and the preamp, 1 mV alternating in sign | srlatch_delay | 4 | 0.9 min | 0.3 min |
| hold_cell | Drawn hold block alone: held-node step as the switch opens, and its droop over the next 5 us | hold_cell_step, hold_cell_droop | 8 | 0.2 min | 0.0 min |
| bias_cell | Bias generator alone: current of one tail unit and start time after a power-down release | bias_unit_current_drawn | 4 | 0.1 min | 0.0 min |
| clockgate_cell | Drawn clock gate alone: clk to clk_latch delay with the StrongARM and the sequencer's flops as loads | clock_path_delay | 4 | 4.3 min | 1.3 min |
<!-- benches core: end -->

### Simulator tolerance

The whole-macro benches that judge decisions by clock edges (function, wakeup and coldstart) set
their own relative tolerance of 1e-3, which halves their time; every other bench runs at 1e-4.

<!-- record tolerance: start -->
The function, wakeup and coldstart benches run at a relative tolerance of 1e-3, the other benches at the 1e-4 of `[spice]` in the sign-off configurations. To check that this changes nothing they judge, the decks of the clean-clone CI run of e9a8700 (reltol 1e-4) were rerun with only the tolerance changed to 1e-3, on that run's netlists (`ngspice -b run.sp`, one thread, 2026-12-24), and `scripts/compare_edges.py` compared the edges of out, ready and their capture flops with the CI run's waveforms.

| Bench and corner | Decisions judged | Edges (out, ready) | Largest edge shift | Figure at 1e-4 | Figure at 1e-3 | CPU time at 1e-3 |
|---|---|---|---|---|---|---|
| function, tt, cm 0.2 | 244, 0 errors in both | 239, 25, same sequence | 16.2 ps (ready) | 0 errors | 0 errors | 301 s |
| function, ss_cold, cm 0.2 | 244, 0 errors in both | 239, 25, same sequence | 19.2 ps (ready) | 0 errors | 0 errors | 332 s |
| function, ff_hot, cm 0.6 | 244, 0 errors in both | 239, 25, same sequence | 16.7 ps (ready) | 0 errors | 0 errors | 325 s |
| wakeup, ss_cold, cm 0.2, 85 C | 2 wakes | 2, 5, same sequence | 8.2 ps (ready) | 75.302 ns | 75.299 ns | 98 s |
| wakeup, ff_hot, cm 0.6, 85 C | 2 wakes | 2, 5, same sequence | 7.8 ps (ready) | 74.931 ns | 74.939 ns | 105 s |
| coldstart, ss_cold, both start points | 2 starts | 1, 1, same sequence | 10.0 ps (ready) | 0.675126 us | 0.675132 us | 60 s |

At 1e-4 a function run took 1000 to 1205 s with eight runs sharing the cores, and a scratch run of its first 4 us took 108 s at 1e-4 against 60 s at 1e-3 on one thread. The decision time, offset, noise, current, hold, preamp and start-up benches keep 1e-4, because their figures are fractions of a millivolt or of a nanoampere.

#### Linear solver

The function, wakeup, coldstart, current, decision and offset benches use ngspice's KLU solver in place of its default sparse solver (`.option klu`); the noise benches keep the default, under which .noise works. The waveforms of the clean-clone CI run of 8dd6074 (KLU) were compared with those of the CI run of 9b1d1fd (sparse solver, the same tolerances) by `scripts/compare_edges.py`:

| Bench | Runs compared | out and ready edges | Figures |
|---|---|---|---|
| function | all six | the same sequence, largest shift 1.8 ps | 0 errors in both |
| wakeup | all six | the same sequence, largest shift 0.0 ps | the same to the printed digit (74.932 to 75.301 ns) |
| coldstart | all three, both start points | the same sequence, largest shift 0.0 ps | the same to the printed digit |

In scratch runs of the CI decks of 9b1d1fd at tt (`ngspice -b` on one thread each, four runs sharing the cores, 2026-12-24), KLU took 431 s against 455 s for a function run and 508 s against 576 s for a current run of the 6.5 us deck of that commit.

The only difference is in the bench's capture flops, in the function and coldstart runs at tt and ff_hot and in every wakeup run: under KLU their operating point holds a 1, which they drop at the first falling clock edge (25.4 to 25.5 ns), before ready can rise; every later edge of theirs is within 2.9 ps. The decision bench's twelve figures agree to 0.5 ps (now read at edges 10 to 26 against 20 to 36 before), and the offset sigma is 2.825 mV against 2.823 mV, with the bisection's resolution changed from 0.04 to 0.16 mV in the same commit. The model bench, which now measures from the edge at 0.55 us, fitted t0 = 0.9205 ns and tau = 12.09 ps at tt against 0.9230 ns and 12.91 ps (the spread of its decision times from 10 to 100 mV is 27.9 ps against 29.7 ps), and its rows moved from 1.107 to 1.106 ns (model_tdec_1mv) and from 11.03 to 11.13 % (model_agreement).

#### Step control with the co-simulated sequencer

ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device, as the co-simulation benches do. Restoring 7 with `set xtrtol=7` cut a function run from 52,000 to 31,600 time points, but in the clean-clone CI run of c90c9c2 it gave one wrong decision at ss_cold at each common mode, which a trtol-1 rerun decided right (design failures, Co-simulation benches at trtol 7 flipped a decision), and the wake-up bench's out edges moved by up to 138 ps against trtol 1. The benches keep trtol 1.
<!-- record tolerance: end -->

### Records

Records too long for CI are make targets whose results are kept in `doc/records/` with the run that
made them.

<!-- record sar: start -->
A 10-bit SAR conversion of a slow ramp was run on the real-number model of the comparator with the parameters that the model bench fitted at tt (`signoff sim signoff/comparator.toml model --corner tt`, run by the same target), from `make sar-record` of 2026-12-25 06:01 UTC on commit 84dcd13 with local changes. The testbench (model/sar_bench.sv) converts 66560 ramp steps of 0.0156 LSB from 10 bits of 0.9766 mV (1000 mV differential full scale), 11 clock cycles a conversion at 20 MHz, in bursts of 16 conversions with 2 us of power-down between them, so every burst starts from a held-bias wake-up of the sequencer RTL.

| Parameter of the model at tt | Value |
|---|---|
| t0 | 0.9543 ns |
| tau | 16.94 ps |
| v0 | 1 mV |
| offset sigma | 2.999 mV |
| noise | 0.1665 mV rms |
| seed | 1 |

| Result | Value |
|---|---|
| Worst DNL | -0.203 LSB at code 640 |
| Worst INL | +0.184 LSB at code 368 |
| Missing codes | 0 |
| Offset (first transition against the ideal one) | +0.09 LSB |
| Gain error, endpoint | -0.0076 % |
| Code error against the ideal converter, median | +0 LSB |
| Conversions more than 1 LSB from that median error | 0 of 66560 |
| Conversions with ready low during a decision | 0 |

DNL and INL use the endpoint fit, with each transition level taken from the number of ramp steps below it. The offset is the single draw of the model's offset from its sigma with the seed above, so it moves every code by the same amount and does not enter the DNL or INL. What is left in them is the comparator noise, sampled afresh at each decision, and the resolution of the ramp (0.0156 LSB). A decision is lost, and out holds, only where the decision time passes the half clock period, below 1e-616 mV of input with these parameters.

This record covers the comparator alone. The DAC is an ideal binary-weighted array, and the record includes no capacitor mismatch, kT/C noise, sampling switch, reference settling or input source, and no transistor simulation. The model carries no hysteresis or memory from one decision to the next. Inside the input timing window the drawn core has none to speak of either, because its equaliser starts every input from zero difference (memory_ps of the model bench), and the transistor SAR bench checks three conversions on the drawn core at every corner (row sar_errors).
<!-- record sar: end -->

<!-- record input_window: start -->
Input timing window of the core, from `make input-window` of 2026-12-25 06:04 UTC on commit 0ac29a7, with the drawn blocks extracted: preamp, strongarm, srlatch. The window bench (benches/window.sp) feeds +500, -1, -500 and +1 mV twice through 2 kOhm a side, each step starting the given delay after the falling edge before its rising edge with a 200 ps ramp, and judges all eight decisions from the flop. The margin is the differential at the preamp's load nodes at the rising edge of the 1 mV decisions, signed so that a right decision is positive, at its worst over the four. Delays swept: 0, 2, 4, 6, 8, 9, 10, 11, 12, 13, 14 ns.

| Corner | Common mode (V) | Longest delay decided right (ns) | Margin there (mV) | First delay with a wrong decision (ns) | Margin at delay 0 (mV) |
|---|---|---|---|---|---|
| ff_hot | 0.2 | 9 | 6.99 | 10 | 7.15 |
| ff_hot | 0.6 | 9 | 7.36 | 10 | 7.58 |
| ss_cold | 0.2 | 11 | 6.13 | 12 | 9.31 |
| ss_cold | 0.6 | 11 | 5.28 | 12 | 9.20 |
| tt | 0.2 | 10 | 5.41 | 11 | 8.42 |
| tt | 0.6 | 10 | 4.85 | 11 | 8.43 |

Every decision was right with the step starting up to 9 ns after the falling edge, at every corner and common mode swept. Written by `make input-window` (scripts/record_window.py); do not edit it by hand.
<!-- record input_window: end -->

The systematic offset of the core, with mismatch off at tt, is recorded by `make offset-systematic`
in `doc/records/systematic_offset.md`, before the layout repairs (on fc88812) and after them (on fb04ed8, with a model comment as its
local change). With
all three drawn cells extracted the trip point moved from 287 uV to 53 uV away from the schematic's
(the worse common mode), and each cell alone now adds 2 to 6 uV against 41 to 107 uV before.

The hold time record (`make hold-time`, `doc/records/hold_time.md`, with its droop plot in the
datasheet) wakes the whole macro, every leaf extracted, after sleeps of 1 to 500 ms with the clock
stopped. Its run, finished on 3e104be, found the first decision right after 17.4 ms at ff, 1.9 V,
85 C (236 mV of droop) and wrong after 20 ms, and right after 240 ms at tt and wrong after 289 ms.
The datasheet's hold time stays 30 us, the sleep within the 2 mV droop budget.

The gate-level race sweeps (`make race-sweeps`) run the routed sequencer with the core at tt: pd
rising at 25 points of a clock period, and releases at 21 points from 2 ns before to 2 ns after a
falling edge. Their record, `doc/records/races.md`, lists every point. Each wake was warm with a right
first decision and no out change while ready was low, and the longest took 76.2 ns. Two releases, at
0.2 ns before the falling edge and at the edge itself, raised ready one falling edge later than the
sweep's own rule asks (finding 22 of the design review), so the record counts 44 of 46 points as
passing.

<!-- record pin_loads: start -->
Load of the macro's inputs on their drivers, as the charge that a 200 ps rising edge draws divided by the supply, from `make pin-loads` (`signoff sim datasheet/datasheet.toml pins`, benches/pins.sp, the three drawn cells extracted and the sequencer as its routed kit-cell netlist) of 2026-12-24 on commit 8a9e0f5 with the bench's routed-netlist include not yet committed.

| Pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| clk | 2.51 fF | 2.34 fF | 2.60 fF |
| pd | 8.42 fF | 8.06 fF | 8.86 fF |
| rst_n | 2.04 fF | 1.94 fF | 2.17 fF |
<!-- record pin_loads: end -->

## Documents

`doc/datasheet.rst` is the datasheet for the ADC's designers.
`doc/design_review.rst` holds the findings of the design reviews and what covers each.
`doc/failures.rst` records each design failure met while building, with its cause and fix.
`doc/crossings.rst` holds the runs of each block's short bench at the corner crossings beyond the
specification's three corners.
