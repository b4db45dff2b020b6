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
