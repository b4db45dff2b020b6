# Gate-level race sweeps

The sequencer runs as its netlist of kit cells, `build/flow/sequencer.spice` (sequencer: netlist of sky130_fd_sc_hd cells, written by gates_to_spice.py, 38 cells), included by `races/sequencer.spice`, with the macro's core at tt (1.8 V, 27 C), its preamp, StrongARM and SR latch extracted from their layouts, and 0.4 V of input common mode. Each point is one run from reset: a cold start, a sleep of about 300 ns, a warm wake with its reconnection, then the raced pd edge and a second warm wake. A point passes when every decision captured on the falling edge with ready high is right, none is missing where one is due, out never moves while ready is low, and each warm wake raises ready at the first falling edge after the release, keeps the hold switch open until N_REC (4) cycles after ready and makes a right first decision. The table gives the figures of the raced wake.

Written by `make race-sweeps` (scripts/record_races.py) on 2026-12-24 17:19 UTC, from sweeps started on commit a688ece with local changes (HEAD has moved since) that took 51 min. The commands were:

    signoff sim races/races.toml race_rise --corner tt --at phase=0,2,4,6,8,10,12,14,16,18,20,22,24,26,28,30,32,34,36,38,40,42,44,46,48 -j 3 --out build/races/race_rise
    signoff sim races/races.toml race_release --corner tt --at phase=-2.0,-1.8,-1.6,-1.4,-1.2,-1.0,-0.8,-0.6,-0.4,-0.2,0.0,0.2,0.4,0.6,0.8,1.0,1.2,1.4,1.6,1.8,2.0 -j 3 --out build/races/race_release

## pd rising over a clock period

pd rises phase ns after a rising clock edge (source times), and the next release comes 1 ns after a falling edge. The pins column is pd rise after the last rising clock edge before it, at the pins (ns), so a rise a few ps ahead of its edge reads about 50 ns. 25 of 25 points pass. The longest raced wake, release to the first decision, is 75.0 ns (phase 2 ns).

| Phase (ns) | At the pins (ns) | Decisions | Errors | Ready at falling edge | Reconnection (cycles) | Wake (ns) | Result |
|---|---|---|---|---|---|---|---|
| 0 | 50.01 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 2 | 1.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 4 | 3.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 6 | 5.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 8 | 7.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 10 | 9.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 12 | 11.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 14 | 13.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 16 | 15.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 18 | 17.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 20 | 19.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 22 | 21.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 24 | 23.99 | 49 | 0 | 1 | 4.00 | 75.0 | pass |
| 26 | 25.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 28 | 27.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 30 | 29.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 32 | 31.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 34 | 33.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 36 | 35.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 38 | 37.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 40 | 39.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 42 | 41.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 44 | 43.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 46 | 45.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 48 | 47.99 | 50 | 0 | 1 | 4.00 | 75.0 | pass |

## Release around a falling edge

pd is released phase ns after a falling clock edge (midpoints of the source edges), after a sleep entered 5 ns after a falling edge. The pins column is release against the falling edge at the pins (ns). 19 of 21 points pass. The longest raced wake, release to the first decision, is 76.2 ns (phase -0.2 ns).

| Phase (ns) | At the pins (ns) | Decisions | Errors | Ready at falling edge | Reconnection (cycles) | Wake (ns) | Result |
|---|---|---|---|---|---|---|---|
| -2 | -2.00 | 51 | 0 | 1 | 4.00 | 28.0 | pass |
| -1.8 | -1.80 | 51 | 0 | 1 | 4.00 | 27.8 | pass |
| -1.6 | -1.60 | 51 | 0 | 1 | 4.00 | 27.6 | pass |
| -1.4 | -1.40 | 51 | 0 | 1 | 4.00 | 27.4 | pass |
| -1.2 | -1.20 | 51 | 0 | 1 | 4.00 | 27.2 | pass |
| -1 | -1.00 | 51 | 0 | 1 | 4.00 | 27.0 | pass |
| -0.8 | -0.81 | 51 | 0 | 1 | 4.00 | 26.8 | pass |
| -0.6 | -0.61 | 51 | 0 | 1 | 4.00 | 26.6 | pass |
| -0.4 | -0.41 | 51 | 0 | 1 | 4.00 | 26.4 | pass |
| -0.2 | -0.21 | 50 | 1 | 2 | 4.00 | 76.2 | fail: wake 2: ready rises 51.1 ns after the release, at falling edge 2 |
| 0 | -0.00 | 50 | 1 | 2 | 4.00 | 76.0 | fail: wake 2: ready rises 50.9 ns after the release, at falling edge 2 |
| 0.2 | 0.20 | 50 | 0 | 1 | 4.00 | 75.8 | pass |
| 0.4 | 0.41 | 50 | 0 | 1 | 4.00 | 75.6 | pass |
| 0.6 | 0.60 | 50 | 0 | 1 | 4.00 | 75.4 | pass |
| 0.8 | 0.80 | 50 | 0 | 1 | 4.00 | 75.2 | pass |
| 1 | 1.00 | 50 | 0 | 1 | 4.00 | 75.0 | pass |
| 1.2 | 1.20 | 50 | 0 | 1 | 4.00 | 74.8 | pass |
| 1.4 | 1.40 | 50 | 0 | 1 | 4.00 | 74.6 | pass |
| 1.6 | 1.60 | 50 | 0 | 1 | 4.00 | 74.4 | pass |
| 1.8 | 1.80 | 50 | 0 | 1 | 4.00 | 74.2 | pass |
| 2 | 2.00 | 50 | 0 | 1 | 4.00 | 74.0 | pass |

## Failing points

* race_release phase -0.2 ns: wake 2: ready rises 51.1 ns after the release, at falling edge 2
* race_release phase 0 ns: wake 2: ready rises 50.9 ns after the release, at falling edge 2
