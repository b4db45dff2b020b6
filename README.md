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
<!-- benches: end -->

## Documents

`doc/design_review.rst` holds the findings of the design reviews and what covers each.
`doc/failures.rst` records each design failure met while building, with its cause and fix.
