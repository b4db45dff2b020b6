# Records

Records too long for CI are make targets whose results are kept in `doc/records/` with the run that
made them. The full tables of the last sign-off runs, the CI wall time and the checks of the
simulator tolerance are kept here as well.

| Record | Made by |
|---|---|
| [Sign-off runs](signoff_runs.md) | `make signoff` |
| [CI wall time](wall_time.md) | clean-clone CI runs of `make check` |
| [Simulator tolerance](tolerance.md) | CI decks rerun with only the tolerance or the solver changed |
| [Offset sigma on the schematic core](offset_schematic.md) | `make offset-schematic` |
| [SAR conversion on the model](sar.md) | `make sar-record` |
| [Input timing window](input_window.md) | `make input-window` |
| [Systematic offset of the core](systematic_offset.md) | `make offset-systematic` |
| [Hold time](hold_time.md) | `make hold-time` |
| [Gate-level race sweeps](races.md) | `make race-sweeps` |
| [Pin loads](pin_loads.md) | `make pin-loads` |
| [Wire loads between blocks](wire_loads.md) | `make wire-loads` |

The systematic offset of the core, with mismatch off at tt, is recorded by `make offset-systematic`
in `doc/records/systematic_offset.md`, before the layout repairs (on fc88812) and after them (on
fb04ed8, with a model comment as its local change). With all three drawn cells extracted the trip
point moved from 287 uV to 53 uV away from the schematic's (the worse common mode), and each cell
alone now adds 2 to 6 uV against 41 to 107 uV before.

The hold time record (`make hold-time`, `doc/records/hold_time.md`, with its droop plot in the
datasheet) wakes the whole macro, every leaf extracted, after sleeps of 1 to 500 ms with the clock
stopped. Its run, finished on 3e104be, found the first decision right after 17.4 ms at ff, 1.9 V,
85 C (236 mV of droop) and wrong after 20 ms, and right after 240 ms at tt and wrong after 289 ms.
The datasheet's hold time stays 30 us, the sleep within the 2 mV droop budget.

The gate-level race sweeps (`make race-sweeps`) run the routed sequencer with the core at tt: pd
rising at 25 points of a clock period, and releases at 21 points from 2 ns before to 2 ns after a
falling edge. Their record, `doc/records/races.md`, lists every point. Each wake was warm with a
right first decision and no out change while ready was low, and the longest took 76.2 ns. Two
releases, at 0.2 ns before the falling edge and at the edge itself, raised ready one falling edge
later than the sweep's own rule asks (finding 22 of the design review), so the record counts 44 of
46 points as passing.
