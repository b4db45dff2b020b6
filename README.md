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

Every figure below comes from the sign-off run named above the table, at the corners of the
specification (tt; ss, 1.7 V, -40 C; ff, 1.9 V, 85 C), on the schematics with estimated wire loads.
No block is drawn yet, so no figure is from an extracted layout. The table is written by
`scripts/results_table.py` from that run's `spec/table.md`; do not edit it by hand.

<!-- results: start -->
Run: `signoff run signoff/comparator.toml` of 2026-12-24 06:05 UTC on commit fd3947e, verdict SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong or missing decisions as the flop captures them, and out changes while ready is low, over cold start, sleep, held-bias wake-up and reconnection | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic |
| wrong or missing decisions as the flop captures them, and out changes while ready is low, over cold start, sleep, held-bias wake-up and reconnection | at most 0 | 0 | decisions | tt cm=0.2 | 0 | 0 | met on the schematic |
| clock edge to output, 1 mV input of either sign, extracted core | at most 5 | 3.182 | ns | ss_cold cm=0.6 temp=-40 vdd=1.7 | 1.827 | 3.182 | met on the schematic |
| input offset, no trim, fixed-seed mismatch | at most 4 | 2.3155 | mV | tt cm=0.2, sigma of 30 samples | 2.3134 | 2.3155 | met on the schematic |
| input-referred estimate from .noise of the preamplifier over its bandwidth, latch referred back through its gain | at most 0.8 | 0.29418 | mV rms | ff_hot cm=0.2 temp=85 | 0.20851 | 0.29418 | met on the schematic |
| held bias, after 5 us of power-down, 2 mV input: release to the first correct decision after ready | at most 200 | 76.918 | ns | ss_cold cm=0.6 temp=85 | 75.694 | 76.918 | met on the schematic |
| bias generator from power-down with no held bias: release to the first correct decision after ready | at most 2 | 0.67696 | us | ss_cold | 0.6757 | 0.67696 | met on the schematic |
| supply current at 20 MHz, logic included | at most 110 | 58.271 | uA | tt | 58.271 | 58.271 | met on the schematic |
| supply current in power-down, clock running, logic included, external flop excluded | at most 200 | 5.2737 | nA | ff_hot | -0.96291 | 5.2737 | met on the schematic |
| bias generator loaded as in the macro, the worse of a plain supply ramp and a power-down release at 90% of the supply: from that point to bias current within 5% of its final value | at most 2 | 0.19219 | us | ss_cold temp=-40 | 0.12855 | 0.19219 | met on the schematic |
| model decision time at 1 mV against the extracted core, parameters fitted at other input sizes | at most 20 |  | % |  |  |  | not measured |
| logic_bench | at most 0 |  | failures |  |  |  | not measured |
| flow_setup_slack | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_slack | at least 0 |  | ns |  |  |  | not measured |
| flow_violations | at most 0 |  | violations |  |  |  | not measured |
| offset_sigma_stretch | at most 2 | 2.3155 | mV | tt cm=0.2, sigma of 30 samples | 2.3134 | 2.3155 | missed on the schematic (stretch) |
| wakeup_stretch | at most 100 | 76.918 | ns | ss_cold cm=0.6 temp=85 | 75.694 | 76.918 | met on the schematic (stretch) |
| warm restart of the generator with the hold switch open: bias_pd release to the branch current (read across the resistor) within 1% of its settled value, in 50 ns clock cycles | at most 10 | 1 | cycles | tt | 1 | 1 | met on the schematic |
| change of the held bias over 5 us with the switch open and the generator powered down | at most 2 | 0.0945 | mV | ff_hot temp=85 | 0.0063 | 0.0945 | met on the schematic |
| worst excursion of the held bias within 200 ns of the switch opening, the generator's restart and the switch closing | at most 5 | 0.51995 | mV | ff_hot | 0.44394 | 0.51995 | met on the schematic |
| gain around the generator's positive-feedback loop at its operating point, from the small-signal conductance seen at vbp_gen | at most 1 | 0.46473 | A/A | ff_hot temp=-40 | 0.44952 | 0.46473 | met on the schematic |
| small-signal differential gain from the real bias, loaded by the StrongARM in precharge, inputs through 2 kOhm | at least 4 | 5.1577 | V/V | ff_hot cm=0.2 | 5.1577 | 9.0937 | met on the schematic |
| difference of the input trip points of a slow rising and falling sweep (5 mV/us), where the output difference crosses zero | at most 0.2 | 0.04193 | mV | ss_cold cm=0.6 | 0.022235 | 0.04193 | met on the schematic |
| amp_pd falling to the output difference within 10% of its settled response to a 2 mV input | at most 25 | 14.373 | ns | ss_cold cm=0.6 | 10.132 | 14.373 | met on the schematic |
<!-- results: end -->

Rows that are not met, and parts not built yet, are listed in `signoff/pending` with their best
figure and the reason.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | builds everything, runs `signoff run` on each configuration in `signoff/`, and fills the results table above |
| `make check` | the test command: builds everything from source, runs the tests of the measurement code, runs `signoff run` on each configuration, prints `signoff/pending` and its own wall time |

`signoff` is a tool the project needs and does not ship: it is the sign-off command installed on the
design machines (`signoff help`). It supplies the PDK's models, corners and mismatch samples to the
benches and judges every figure against the locked limits. Only a last line of `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

In the run named in the results table, the whole of `make check` took 1020 s on a machine of 8
cores, printed by the command itself.

The build needs ngspice 45 (with `ngspice vlnggen`), Verilator, Yosys with read_slang, Python 3 with
NumPy, and the sky130A PDK under `$PDK_ROOT`.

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
| `spice/preamp.spice` | pfet_01v8_lvt input pair, nfet diode loads with a cross-coupled pair for gain, tail mirrored from the held bias |
| `spice/strongarm.spice` | StrongARM latch with an nfet_01v8_lvt input pair |
| `spice/srlatch.spice` | blocking gate, NAND SR latch and output driver |
| `spice/clockgate.spice` | kit cells: clock gated by pd, latch clock gate, buffers for the sequencer's outputs |
| `spice/core.spice` | the analog core: all of the above |
| `spice/comparator.spice` | the macro: core and sequencer |
| `rtl/sequencer.sv` | wake-up sequencer |
| `spice/sequencer_cosim.spice` | the sequencer as a Verilator co-simulation in ngspice (built by `make`) |

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner of its rows.

<!-- benches: start -->
Run: `signoff run signoff/comparator.toml` of 2026-12-24 06:05 UTC on commit fd3947e, verdict SIGNOFF OPEN. Times are wall times of runs that shared the machine's cores.

| Bench | What it runs | Rows | Runs | Time of all runs | Longest run |
|---|---|---|---|---|---|
| function | Comparator macro function: cold start, sleep, held-bias wake-up, reconnection and power-down races | function_typical, function | 6 | 50.3 min | 9.0 min |
| decision | Decision time of the core from the clock edge to out, 1 mV alternating in sign | decision_time | 12 | 9.6 min | 0.9 min |
| offset | Input offset of the core by bisection on a DC differential input | offset_sigma, offset_sigma_stretch | 60 | 21.5 min | 0.5 min |
| noise | Input-referred noise of the preamplifier and StrongARM, an estimate from .noise | noise | 6 | 1.1 min | 0.2 min |
| wakeup | Comparator macro held-bias wake-up after 5 us of power-down, released after and before a falling edge | wakeup, wakeup_stretch | 6 | 16.0 min | 2.8 min |
| coldstart | Comparator macro cold start of the bias generator, held node starting at vdd and at vss | cold_start | 3 | 4.2 min | 1.5 min |
| current | Comparator macro supply current, active at 20 MHz and in power-down with the clock running | active_current, powerdown_current | 3 | 11.3 min | 4.0 min |
| startup | Bias generator start-up: power-down release at 90% of a supply ramp, plain ramp, cold starts, loop gain | bias_loop_gain, bias_startup | 6 | 0.5 min | 0.1 min |
| preamp | Preamplifier gain, hysteresis, settling and headroom from the real bias | preamp_gain, preamp_hysteresis, preamp_settle | 6 | 0.1 min | 0.0 min |
| restart | Warm restart of the bias generator behind an open hold switch | bias_restart | 3 | 0.2 min | 0.1 min |
| hold | Bias hold: held-node droop over 5 us of power-down and the steps at opening and closing | hold_droop, hold_step | 6 | 0.4 min | 0.1 min |
<!-- benches: end -->

## Documents

`doc/design_review.rst` holds the findings of the design reviews and what covers each.
`doc/failures.rst` records each design failure met while building, with its cause and fix.
