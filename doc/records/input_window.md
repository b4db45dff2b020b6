Input timing window of the core, from `make input-window` of 2026-12-25 10:55 UTC on commit cef720c with local changes, with the drawn blocks extracted: bias, hold, preamp, strongarm, srlatch, clockgate. The window bench (benches/window.sp) feeds +500, -1, -500 and +1 mV twice through 2 kOhm a side, each step starting the given delay after the falling edge before its rising edge with a 200 ps ramp, and judges all eight decisions from the flop. The margin is the differential at the preamp's load nodes at the rising edge of the 1 mV decisions, signed so that a right decision is positive, at its worst over the four. Delays swept: 0, 2, 4, 6, 8, 9, 10, 11, 12, 13, 14 ns.

| Corner | Common mode (V) | Longest delay decided right (ns) | Margin there (mV) | First delay with a wrong decision (ns) | Margin at delay 0 (mV) |
|---|---|---|---|---|---|
| ff_hot | 0.2 | 10 | 1.55 | 11 | 7.15 |
| ff_hot | 0.6 | 9 | 7.44 | 10 | 7.57 |
| ss_cold | 0.2 | 11 | 7.91 | 12 | 9.27 |
| ss_cold | 0.6 | 11 | 7.78 | 12 | 9.15 |
| tt | 0.2 | 10 | 6.50 | 11 | 8.41 |
| tt | 0.6 | 10 | 6.24 | 11 | 8.42 |

Every decision was right with the step starting up to 9 ns after the falling edge, at every corner and common mode swept. Written by `make input-window` (scripts/record_window.py); do not edit it by hand.
