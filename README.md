# Duty-cycled comparator for a 10-bit SAR ADC on SKY130

This is the comparator macro of a SAR ADC that sleeps between conversion bursts. Its main figure is wake-up: the first decision after power-down is released is correct within 200 ns. We get there by holding the bias. Before the macro sleeps, the gate voltage of the preamplifier's tail is isolated on a 1 pF MIM capacitor, so on release the preamplifier runs at once from the held voltage while the beta-multiplier restarts behind it. Once the generator has settled, the hold switch joins the two again. Every circuit is hand-written SPICE on the sky130A PDK, simulated in ngspice 45, and the wake-up sequencer is synthesisable SystemVerilog.

```
 pd ──┬───────────────────────────────────────────────┬────────────────┐
      │          rst_n ──────┐                        │                │
 clk ─┴─► clockgate ─clk_seq─► sequencer ──► ready ───┤                │
            │  ▲               │ hold_q  latch_en  bias_pd  amp_pd     │
            │  └── latch_en ───┘   │                  │       │        │
            ▼                      ▼                  ▼       │        │
        StrongARM ◄─ preamp ◄── vbp_held ◄─ switch ◄─ bias    │        │
            │        ▲  ▲  ▲   (1 pF MIM)  (open on pd or hold_q)      │
            │      inp inn └── equalise (decided, not ready)  │        │
            ▼                                                 ▼        │
        NAND SR latch (set and reset blocked while pd or not ready) ◄──┘
            │
           out ──► ADC flop (sky130_fd_sc_hd__dfxtp_1), clocked on the falling edge
```

## Results

Each table is written by `scripts/results_table.py` from the sign-off run that it names, at the corners of the specification (tt; ss, 1.7 V, -40 C; ff, 1.9 V, 85 C), so do not edit them by hand. `signoff` calls a run schematic whenever any cell in it is a schematic, so its status reads "on the schematic" even where the Extracted column says that every leaf in the row's bench was simulated from its layout (capacitance only). Rows that are not met, and parts not built yet, are listed in `signoff/pending` with their best figure and the reason. The [sign-off runs](doc/records/signoff_runs.md) record holds the tables in full, and the offset sigma of the schematic core.

### Macro

<!-- results comparator: start -->
Run: `signoff run signoff/comparator.toml` of 2026-12-25 20:48 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Row | Limit | Worst | Unit | Status | Extracted |
|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | decisions | met on the schematic | yes |
| function | at most 0 | 0 | decisions | met on the schematic | yes |
| decision_time | at most 5 | 1.5687 | ns | met on the schematic | yes |
| offset_sigma | at most 4 | 2.4585 | mV | met on the schematic | yes |
| noise | at most 0.8 | 0.21687 | mV rms | met on the schematic | yes |
| wakeup | at most 200 | 75.492 | ns | met on the schematic | yes |
| cold_start | at most 2 | 0.67531 | us | met on the schematic | yes |
| active_current | at most 110 | 67.846 | uA | met on the schematic | yes |
| powerdown_current | at most 200 | 10.589 | nA | met on the schematic | yes |
| bias_startup | at most 2 | 0.20884 | us | met on the schematic | yes |
| model_agreement | at most 20 | 10.502 | % | met on the schematic | yes |
| logic_bench | at most 0 | 0 | failures | met | logic or flow |
| flow_setup_slack | at least 0 | 11.945 | ns | met | logic or flow |
| flow_hold_slack | at least 0 | 0.1901 | ns | met | logic or flow |
| flow_violations | at most 0 | 0 | violations | met | logic or flow |
| offset_sigma_stretch | at most 2 | 2.4585 | mV | missed on the schematic (stretch) | yes |
| wakeup_stretch | at most 100 | 75.492 | ns | met on the schematic (stretch) | yes |
| bias_restart | at most 10 | 1 | cycles | met on the schematic | yes |
| hold_droop | at most 2 | 0.2658 | mV | met on the schematic | yes |
| hold_step | at most 5 | 0.9166 | mV | met on the schematic | yes |
| bias_loop_gain | at most 1 | 0.46528 | A/A | met on the schematic | yes |
| preamp_gain | at least 4 | 7.1232 | V/V | met on the schematic | yes |
| preamp_hysteresis | at most 0.2 | 0.080245 | mV | met on the schematic | yes |
| preamp_settle | at most 25 | 23.011 | ns | met on the schematic | yes |
| recovery_errors | at most 0 | 0 | decisions | met on the schematic | yes |
| recovery_time | at most 5 | 1.431 | ns | met on the schematic | yes |
| sar_errors | at most 0 | 0 | decisions | met on the schematic | yes |
| model_tdec_1mv | at most 5 | 1.28 | ns | met on the schematic | yes |
<!-- results comparator: end -->

### Drawn leaves

Each drawn leaf has one row of its own from a short bench of drawn cells, beside its DRC and LVS, and the extra corner fs_hot (fs, 1.7 V, 85 C) holds the crossing where the first-cut preamp failed.

<!-- results core: start -->
Run: `signoff run signoff/core.toml` of 2026-12-25 20:29 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Row | Limit | Worst | Unit | Status | Extracted |
|---|---|---|---|---|---|
| preamp_gain_drawn | at least 4 | 6.0462 | V/V | met | yes |
| preamp_gain_fs | at least 4 | 6.0462 | V/V | met | yes |
| strongarm_decision | at most 2.5 | 1.0016 | ns | met | yes |
| srlatch_delay | at most 1 | 0.5251 | ns | met | yes |
| hold_cell_step | at most 5 | 0.60248 | mV | met | yes |
| hold_cell_droop | at most 2 | 0.0846 | mV | met | yes |
| bias_unit_current_drawn | at least 3.5, at most 9 | 3.6959 | uA | met | yes |
| clock_path_delay | at most 0.8 | 0.7234 | ns | met | yes |
<!-- results core: end -->

### Top cell

<!-- results macro: start -->
Run: `signoff run signoff/macro.toml` of 2026-12-25 20:44 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Row | Limit | Worst | Unit | Status | Extracted |
|---|---|---|---|---|---|
| macro_wake_errors | at most 0 | 0 | decisions | met | yes |
| macro_wakeup | at most 200 | 75.662 | ns | met | yes |
| wake_overdrive_errors | at most 0 | 0 | decisions | met | yes |
<!-- results macro: end -->

## Pins

| Name | Direction | Layer | Function |
|---|---|---|---|
| vdd, vss | supply | metal4, left edge | 1.7 to 1.9 V, one domain for analog and logic |
| inp, inn | analog input | metal3, top edge | common mode 0.2 to 0.6 V, each side driven through 2 kOhm |
| clk | input | metal3, bottom edge | 20 MHz, 200 ps edges |
| pd | input | metal3, bottom edge | power-down, asserted high, asynchronous |
| rst_n | input | metal3, bottom edge | sequencer reset, asserted low, asynchronous; the next release is a cold start. It must be pulsed before the release after any sleep longer than the hold time |
| out | output | metal3, bottom edge | decision, high when inp > inn, valid 5 ns after an enabled rising edge; sample it on the falling edge |
| ready | output | metal3, bottom edge | high while decisions are valid; sample it with out on the falling edge |

## Area

The top cell places the six drawn leaves and the sequencer's routed block (68.9 um by 114.2 um in the LEF check of the sign-off run below, picture in the [layout notes](doc/layout.md)). `make` writes its GDS and its LEF to `build/layout/` (`comparator.gds`, `comparator.lef`). The LEF is of class BLOCK, and its obstructions cover the whole cell on metal1 to metal4 and metal5 over the hold capacitor, so a power grid above keeps off the held node. Its area comes from its own sign-off (`signoff/macro.toml`), and the areas of the leaves are in the datasheet.

<!-- layout macro: start -->
Run: `signoff run signoff/macro.toml` of 2026-12-25 20:44 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Cell | Area | Wiring capacitance |
|---|---|---|
| comparator | 7868.4 um2 | 928.3 fF |
<!-- layout macro: end -->

## Sign-off and tests

| Command | What it does |
|---|---|
| `make signoff` | builds everything, signs off every configuration in `signoff/` with `signoff run`, and fills the tables of this page, the datasheet and the sign-off runs record |
| `make check` | the test command, which CI runs: builds everything from source, runs the tests of the measurement code, runs `signoff run` on each configuration, prints `signoff/pending` and its own wall time |

`signoff` is a tool the project needs and does not ship: it is the sign-off command installed on the design machines (`signoff help`). It supplies the PDK's models, corners and mismatch samples to the benches and judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

- [Datasheet](doc/datasheet.rst): the macro for the ADC's designers, with its timing, input timing window, states, hold time, area and model.
- [Design review](doc/design_review.rst): the findings of the design reviews and what covers each.
- [Design failures](doc/failures.rst): each design failure met while building, with its cause and fix.
- [Corner crossings](doc/crossings.rst): the runs of each block's short bench at the corner crossings beyond the specification's three corners.
- [Layout](doc/layout.md): how each leaf and the top cell are drawn, with pictures.
- [Building and checking](doc/development.md): the file of each block, every make target and the tools that the build needs.
- [Records](doc/records/index.md): the results of runs too long for CI, the full sign-off tables, the CI wall time and the simulator tolerance.
