# Sign-off runs

These are the full tables of the last sign-off run of each configuration, which the front page
summarises. `make signoff` writes them after its runs with `scripts/results_table.py`, from each
run's `report.json`, `spec/table.md` and `spec/values.csv`, so do not edit them by hand. Where is
the corner and condition of the worst figure, and Least and Greatest are the spread over every run
of the row. All six analog leaves are drawn (bias generator, hold switch and capacitor, preamp,
StrongARM, SR latch and clock gate), and every bench of the macro simulates them extracted from
their layouts (capacitance only). The sequencer runs as its RTL in co-simulation, and the benches'
own drivers and capture flops are kit cells from their schematics. `signoff` calls a run schematic
whenever any cell in it is a schematic, so its status reads "on the schematic" even where every
leaf was extracted, and the Netlist column lists the extracted cells of the run instead.

## Macro

<!-- detail comparator: start -->
Run: `signoff run signoff/comparator.toml` of 2026-12-25 20:48 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | wrong or missing decisions as the flop captures them, and out changes while ready is low, over cold start, sleep, held-bias wake-up and reconnection | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| function | wrong or missing decisions as the flop captures them, and out changes while ready is low, over cold start, sleep, held-bias wake-up and reconnection | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| decision_time | clock edge to output, 1 mV input of either sign, extracted core | at most 5 | 1.5687 | ns | ss_cold cm=0.6 temp=85 vdd=1.7 | 1.0052 | 1.5687 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| offset_sigma | input offset, no trim, fixed-seed mismatch | at most 4 | 2.4585 | mV | tt cm=0.6, sigma of 30 samples | 2.4414 | 2.4585 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| noise | input-referred estimate from .noise of the preamplifier over its bandwidth, latch referred back through its gain | at most 0.8 | 0.21687 | mV rms | ff_hot cm=0.2 temp=85 | 0.18363 | 0.21687 | met on the schematic | extracted bias, hold, preamp, strongarm |
| wakeup | held bias, after 5 us of power-down, 2 mV input: release to the first correct decision after ready | at most 200 | 75.492 | ns | ss_cold cm=0.6 temp=85 | 75.049 | 75.492 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| cold_start | bias generator from power-down with no held bias: release to the first correct decision after ready | at most 2 | 0.67531 | us | ss_cold | 0.67506 | 0.67531 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| active_current | supply current at 20 MHz, logic included | at most 110 | 67.846 | uA | tt | 67.846 | 67.846 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| powerdown_current | supply current in power-down, clock running, logic included, external flop excluded | at most 200 | 10.589 | nA | ff_hot | 2.8227 | 10.589 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| bias_startup | bias generator loaded as in the macro, the worse of a plain supply ramp and a power-down release at 90% of the supply: from that point to bias current within 5% of its final value | at most 2 | 0.20884 | us | ss_cold temp=-40 | 0.13657 | 0.20884 | met on the schematic | extracted bias, hold |
| model_agreement | model decision time at 1 mV against the extracted core, parameters fitted at other input sizes | at most 20 | 10.502 | % | ss_cold | 5.59 | 10.502 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| logic_bench | logic_bench | at most 0 | 0 | failures | tt | 0 | 0 | met | no SPICE netlist (logic or flow) |
| flow_setup_slack | flow_setup_slack | at least 0 | 11.945 | ns | tt | 11.945 | 11.945 | met | no SPICE netlist (logic or flow) |
| flow_hold_slack | flow_hold_slack | at least 0 | 0.1901 | ns | tt | 0.1901 | 0.1901 | met | no SPICE netlist (logic or flow) |
| flow_violations | flow_violations | at most 0 | 0 | violations | tt | 0 | 0 | met | no SPICE netlist (logic or flow) |
| offset_sigma_stretch | offset_sigma_stretch | at most 2 | 2.4585 | mV | tt cm=0.6, sigma of 30 samples | 2.4414 | 2.4585 | missed on the schematic (stretch) | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| wakeup_stretch | wakeup_stretch | at most 100 | 75.492 | ns | ss_cold cm=0.6 temp=85 | 75.049 | 75.492 | met on the schematic (stretch) | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| bias_restart | warm restart of the generator with the hold switch open: bias_pd release to the branch current (read across the resistor) within 1% of its settled value, in 50 ns clock cycles | at most 10 | 1 | cycles | tt | 1 | 1 | met on the schematic | extracted bias, hold |
| hold_droop | change of the held bias over 5 us of power-down, from 200 ns after the switch opens, with the preamp and the StrongARM in precharge on it, input common mode at 0.2 or 0.6 V or moved between them | at most 2 | 0.2658 | mV | ff_hot temp=85 | 0.1581 | 0.2658 | met on the schematic | extracted bias, hold, preamp, strongarm |
| hold_step | held bias 200 ns after a warm release against its value before entry, the preamp on it and the input common mode at 0.2 or 0.6 V or moved between them in the sleep, and the excursion within 200 ns of the switch closing; the worse | at most 5 | 0.9166 | mV | tt | 0.882 | 0.9166 | met on the schematic | extracted bias, hold, preamp, strongarm |
| bias_loop_gain | gain around the generator's positive-feedback loop at its operating point, from the small-signal conductance seen at vbp_gen | at most 1 | 0.46528 | A/A | ss_cold temp=-40 | 0.45081 | 0.46528 | met on the schematic | extracted bias, hold |
| preamp_gain | small-signal differential gain from the real bias, loaded by the StrongARM in precharge, inputs through 2 kOhm | at least 4 | 7.1232 | V/V | ff_hot cm=0.2 | 7.1232 | 10.346 | met on the schematic | extracted bias, hold, preamp, strongarm |
| preamp_hysteresis | difference of the input trip points of a slow rising and falling sweep (5 mV/us), where the output difference crosses zero | at most 0.2 | 0.080245 | mV | ss_cold cm=0.6 | 0.04851 | 0.080245 | met on the schematic | extracted bias, hold, preamp, strongarm |
| preamp_settle | amp_pd falling to the output difference within 10% of its settled response to a 2 mV input | at most 25 | 23.011 | ns | ss_cold cm=0.6 | 13.954 | 23.011 | met on the schematic | extracted bias, hold, preamp, strongarm |
| recovery_errors | wrong or missing decisions of the core (StrongARM resolved before the falling edge, and the flop's capture) for 1 mV of either sign right after 400 mV or 100 mV of the other sign, after 100 mV of the same sign, and after 0 V or 50 uV that follow 100 mV, with the 400 mV and 100 mV decisions themselves, each input moving at the falling edge through 2 kOhm | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| recovery_time | worst delay from clk to out, both at half the supply, of the 1 mV decisions of the recovery bench that move out | at most 5 | 1.431 | ns | ss_cold cm=0.2 | 1.099 | 1.431 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| sar_errors | wrong or missing decisions of the core in three 10-bit conversions back to back, residues from an ideal DAC of 1 V differential full scale with inputs 1 mV from the 255/256 and 767/768 transitions and 1.2 mV below the 511/512 transition. Residues under 1 mV are not judged. | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
| model_tdec_1mv | decision time of the model at 1 mV, from t0 and tau fitted to the extracted core at 10 and 100 mV | at most 5 | 1.28 | ns | ss_cold | 1.038 | 1.28 | met on the schematic | extracted bias, clockgate, hold, preamp, srlatch, strongarm |
<!-- detail comparator: end -->

The offset sigma of the schematic core, for comparison with the extracted figure above:

<!-- record offset_schematic: start -->
Offset sigma on the schematic core: 2.999 mV at worst (2.991 mV at tt cm=0.2, sigma of 30 samples, 2.999 mV at tt cm=0.6, sigma of 30 samples), from `signoff sim signoff/comparator.toml offset --schematic` of 2026-12-24 09:02 UTC on commit 9111e1e with local changes. Written by `make offset-schematic` (scripts/record_offset.py).
<!-- record offset_schematic: end -->

## Drawn leaves

Each drawn cell has one row of its own, from a short bench of drawn cells only, and must be clean
in DRC (the kit's KLayout and Magic decks) and match its schematic in LVS. The preamp and latch
benches bias the preamp from one tail unit and a poly resistor (about 5 uA), so that each bench
holds its own block and its next stage only. The extra
corner fs_hot (fs, 1.7 V, 85 C) holds the crossing where the first-cut preamp failed.

<!-- detail core: start -->
Run: `signoff run signoff/core.toml` of 2026-12-25 20:29 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| preamp_gain_drawn | small-signal differential gain of the drawn preamp from a bench bias of about 5 uA a unit, loaded by the drawn StrongARM in precharge, inputs through 2 kOhm | at least 4 | 6.0462 | V/V | fs_hot cm=0.2 | 6.0462 | 10.608 | met | extracted preamp, strongarm |
| preamp_gain_fs | gain of the drawn preamp at fs, 85 C, 1.7 V and 0.2 V of input common mode | at least 4 | 6.0462 | V/V | fs_hot cm=0.2 | 6.0462 | 6.0462 | met | extracted preamp, strongarm |
| strongarm_decision | latch clock edge to a full-swing output difference of the drawn StrongARM, 1 mV at the preamp's input of either sign, loaded by the SR latch | at most 2.5 | 1.0016 | ns | fs_hot cm=0.2 vdd=1.7 | 0.4516 | 1.0016 | met | extracted preamp, srlatch, strongarm |
| srlatch_delay | StrongARM output crossing half the supply to out crossing half the supply, drawn SR latch loaded by the flop and 10 fF | at most 1 | 0.5251 | ns | ss_cold vdd=1.7 | 0.3673 | 0.5251 | met | extracted preamp, srlatch, strongarm |
| hold_cell_step | largest excursion of the held node within 200 ns of the drawn switch opening, against its level before, the drawn preamp running on it and the generator's output stage clamped to vdd 0.5 ns after the switch | at most 5 | 0.60248 | mV | ff_hot cm=0.2 | 0.51463 | 0.60248 | met | extracted hold, preamp, strongarm |
| hold_cell_droop | change of the held node over the 5 us that follow, with vdd on vbp_gen across the open switch | at most 2 | 0.0846 | mV | ff_hot cm=0.2 | 0.0066 | 0.0846 | met | extracted hold, preamp, strongarm |
| bias_unit_current_drawn | current that one pfet_01v8 unit of 4/1 with its drain at 0.9 V mirrors from vbp_gen of the drawn generator, averaged from 4 to 4.5 us after bias_pd falls, with a 1 pF kit MIM from vdd and seven more units on vbp_gen | at least 3.5, at most 9 | 3.6959 | uA | ss_cold | 3.6959 | 6.7825 | met | extracted bias |
| clock_path_delay | clk crossing half the supply to clk_latch crossing half the supply, the worse of the rising and falling edges, drawn clock gate loaded by the drawn StrongARM, ten dfrtp_1 clock pins and wire | at most 0.8 | 0.7234 | ns | ss_cold | 0.41255 | 0.7234 | met | extracted clockgate, strongarm |
<!-- detail core: end -->

<!-- layout core: start -->
Run: `signoff run signoff/core.toml` of 2026-12-25 20:29 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Cell | Area | Wiring capacitance |
|---|---|---|
| bias | 729.0 um2 | 81.1 fF |
| clockgate | 76.3 um2 | 28.8 fF |
| hold | 732.3 um2 | 73.3 fF |
| preamp | 1445.8 um2 | 225.0 fF |
| srlatch | 143.9 um2 | 35.9 fF |
| strongarm | 240.2 um2 | 44.9 fF |
<!-- layout core: end -->

## Top cell

The top cell alone is signed off by `signoff/macro.toml`, with DRC, LVS, extraction and LEF of the
cell and one row from a short bench on the whole extracted macro.

<!-- detail macro: start -->
Run: `signoff run signoff/macro.toml` of 2026-12-25 20:44 UTC on commit 8c4c0c6, verdict SIGNOFF PASS.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| macro_wake_errors | warm wake of the extracted top cell after 5 us of power-down, 2 mV of the other sign at entry: first decision after ready wrong or not moving out | at most 0 | 0 | decisions | tt temp=85 | 0 | 0 | met | extracted comparator |
| macro_wakeup | release of pd to out moving to the first right decision after ready, in the same run | at most 200 | 75.662 | ns | fs_hot temp=85 | 75.123 | 75.662 | met | extracted comparator |
| wake_overdrive_errors | first decision after each of two cold and three warm wakes wrong or not moving out, the input held at 20 or 100 mV of the other sign until the falling edge that raises ready, then 1 or 2 mV | at most 0 | 0 | decisions | tt before=0.02 cm=0.2 | 0 | 0 | met | extracted comparator |
<!-- detail macro: end -->

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner of its rows. The
whole-macro benches that judge decisions by clock edges (function, wakeup and coldstart) set their
own relative tolerance of 1e-3, which halves their time; every other bench runs at 1e-4. The runs
behind that choice, and behind the KLU solver, are in the [simulator tolerance](tolerance.md)
record.

<!-- benches comparator: start -->
Run: `signoff run signoff/comparator.toml` of 2026-12-25 20:48 UTC on commit 8c4c0c6, verdict SIGNOFF PASS. Times are wall times of runs that shared the machine's cores.

| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |
|---|---|---|---|---|---|
| function | Comparator macro function: cold start, sleep, held-bias wake-up, reconnection and power-down races | function_typical, function | 6 | 80.0 min | 13.8 min |
| decision | Decision time of the core from the clock edge to out, 1 mV alternating in sign | decision_time | 12 | 14.7 min | 1.5 min |
| offset | Input offset of the core by bisection on a DC differential input | offset_sigma, offset_sigma_stretch | 60 | 45.7 min | 1.1 min |
| noise | Input-referred noise of the preamplifier and StrongARM, an estimate from .noise | noise | 6 | 4.6 min | 0.9 min |
| wakeup | Comparator macro held-bias wake-up after 5 us of power-down, released after and before a falling edge | wakeup, wakeup_stretch | 6 | 12.0 min | 2.2 min |
| coldstart | Comparator macro cold start of the bias generator, held node starting at vdd and at vss | cold_start | 3 | 4.5 min | 1.7 min |
| current | Comparator macro supply current, active at 20 MHz and in power-down with the clock running | active_current, powerdown_current | 3 | 10.6 min | 3.7 min |
| startup | Bias generator start-up: power-down release at 90% of a supply ramp, plain ramp, cold starts, loop gain | bias_startup, bias_loop_gain | 6 | 1.0 min | 0.2 min |
| preamp | Preamplifier gain, hysteresis, settling and headroom from the real bias | preamp_gain, preamp_hysteresis, preamp_settle | 6 | 0.3 min | 0.1 min |
| restart | Warm restart of the bias generator behind an open hold switch | bias_restart | 3 | 0.0 min | 0.0 min |
| hold | Bias hold with the preamp as its load: steps at entry, droop, the held bias after a warm wake | hold_droop, hold_step | 6 | 1.2 min | 0.2 min |
| recovery | Overdrive recovery of the core: 1 mV decisions right after 400 mV, 100 mV, 0 V and 50 uV | recovery_errors, recovery_time | 6 | 4.2 min | 0.7 min |
| sar | Three 10-bit SAR conversions on the core, residues of an ideal DAC moving in at each falling edge | sar_errors | 6 | 3.5 min | 0.6 min |
| model | Fits the comparator model to the extracted core at one corner and compares them at 1 mV. | model_agreement, model_tdec_1mv | 3 | 3.7 min | 1.3 min |
| logic | Logic testbenches: the model bench in Verilator and the reset test in Icarus, in $SIGNOFF_DIR | logic_bench | 1 | 0.2 min | 0.2 min |
| flow | Sequencer through the ORFS flow on sky130hd: flow/run.sh [WORK], default build/flow | flow_setup_slack, flow_hold_slack, flow_violations | 1 | 1.8 min | 1.8 min |
<!-- benches comparator: end -->

<!-- benches core: start -->
Run: `signoff run signoff/core.toml` of 2026-12-25 20:29 UTC on commit 8c4c0c6, verdict SIGNOFF PASS. Times are wall times of runs that shared the machine's cores.

| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |
|---|---|---|---|---|---|
| preamp | Drawn preamplifier alone: gain, hysteresis, settling and headroom from a bench bias | preamp_gain_drawn, preamp_gain_fs | 8 | 0.4 min | 0.1 min |
| strongarm | StrongARM decision time behind the real preamp, loaded by the SR latch and the ADC's flop | strongarm_decision | 8 | 13.8 min | 1.9 min |
| srlatch | SR latch delay behind the StrongARM and the preamp, 1 mV alternating in sign | srlatch_delay | 4 | 2.5 min | 0.7 min |
| hold_cell | Drawn hold block alone: held-node step as the switch opens, and its droop over the next 5 us | hold_cell_step, hold_cell_droop | 8 | 0.5 min | 0.1 min |
| bias_cell | Bias generator alone: current of one tail unit and start time after a power-down release | bias_unit_current_drawn | 4 | 0.1 min | 0.0 min |
| clockgate_cell | Drawn clock gate alone: clk to clk_latch delay with the StrongARM and the sequencer's flops as loads | clock_path_delay | 4 | 15.8 min | 4.3 min |
<!-- benches core: end -->

<!-- benches macro: start -->
Run: `signoff run signoff/macro.toml` of 2026-12-25 20:44 UTC on commit 8c4c0c6, verdict SIGNOFF PASS. Times are wall times of runs that shared the machine's cores.

| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |
|---|---|---|---|---|---|
| macro_wake | Comparator macro warm wake after 5 us of power-down, whole macro with its sequencer as transistors | macro_wake_errors, macro_wakeup | 4 | 26.3 min | 6.8 min |
| wake_overdrive | Comparator macro first decisions after wakes with the input held at the other sign until ready | wake_overdrive_errors | 12 | 131.2 min | 12.5 min |
<!-- benches macro: end -->
