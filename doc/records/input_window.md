Input timing window of the core, from `make input-window` of 2026-12-25 20:14 UTC on commit c3f44d2 with local changes, with the drawn blocks extracted: bias, hold, preamp, strongarm, srlatch, clockgate. The window bench (benches/window.sp) feeds +500, -1, -500 and +1 mV twice through 2 kOhm a side, each step starting the given delay after the falling edge before its rising edge with a 200 ps ramp, and judges all eight decisions from the flop. The margin is the differential at the preamp's load nodes at the rising edge of the 1 mV decisions, signed so that a right decision is positive, at its worst over the four. The equaliser opens when its drive (eq) falls through half the supply after the falling edge of clk that follows a decision. The table gives the time from that edge, earliest and latest over all the cycles and delays of the row, and counts the cycles in which eq did not fall, as happens when an undecided cycle leaves the equaliser open. Delays swept: 0, 2, 4, 6, 8, 9, 10, 11, 12, 13, 14 ns.

| Corner | Common mode (V) | Longest delay decided right (ns) | Margin there (mV) | First delay with a wrong decision (ns) | Margin at delay 0 (mV) | Equaliser opens (ns) |
|---|---|---|---|---|---|---|
| ff_hot | 0.2 | 10 | 5.60 | 11 | 7.14 | 10.3 to 10.3 |
| ff_hot | 0.6 | 10 | 5.48 | 11 | 7.55 | 10.3 to 10.3 |
| ss_cold | 0.2 | 13 | 4.24 | 14 | 8.88 | 13.4 to 13.4 |
| ss_cold | 0.6 | 13 | 3.25 | 14 | 8.73 | 13.4 to 13.4 |
| tt | 0.2 | 11 | 2.57 | 12 | 8.34 | 11.2 to 11.2 |
| tt | 0.6 | 10 | 8.49 | 11 | 8.34 | 11.2 to 11.2 |

Every decision was right with the step starting up to 10 ns after the falling edge, at every corner and common mode swept. Written by `make input-window` (scripts/record_window.py); do not edit it by hand.
