# Simulator tolerance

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

## Linear solver

The function, wakeup, coldstart, current, decision and offset benches use ngspice's KLU solver in place of its default sparse solver (`.option klu`); the noise benches keep the default, under which .noise works. The waveforms of the clean-clone CI run of 8dd6074 (KLU) were compared with those of the CI run of 9b1d1fd (sparse solver, the same tolerances) by `scripts/compare_edges.py`:

| Bench | Runs compared | out and ready edges | Figures |
|---|---|---|---|
| function | all six | the same sequence, largest shift 1.8 ps | 0 errors in both |
| wakeup | all six | the same sequence, largest shift 0.0 ps | the same to the printed digit (74.932 to 75.301 ns) |
| coldstart | all three, both start points | the same sequence, largest shift 0.0 ps | the same to the printed digit |

In scratch runs of the CI decks of 9b1d1fd at tt (`ngspice -b` on one thread each, four runs sharing the cores, 2026-12-24), KLU took 431 s against 455 s for a function run and 508 s against 576 s for a current run of the 6.5 us deck of that commit.

The only difference is in the bench's capture flops, in the function and coldstart runs at tt and ff_hot and in every wakeup run: under KLU their operating point holds a 1, which they drop at the first falling clock edge (25.4 to 25.5 ns), before ready can rise; every later edge of theirs is within 2.9 ps. The decision bench's twelve figures agree to 0.5 ps (now read at edges 10 to 26 against 20 to 36 before), and the offset sigma is 2.825 mV against 2.823 mV, with the bisection's resolution changed from 0.04 to 0.16 mV in the same commit. The model bench, which now measures from the edge at 0.55 us, fitted t0 = 0.9205 ns and tau = 12.09 ps at tt against 0.9230 ns and 12.91 ps (the spread of its decision times from 10 to 100 mV is 27.9 ps against 29.7 ps), and its rows moved from 1.107 to 1.106 ns (model_tdec_1mv) and from 11.03 to 11.13 % (model_agreement).

## Step control with the co-simulated sequencer

ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device, as the co-simulation benches do. Restoring 7 with `set xtrtol=7` cut a function run from 52,000 to 31,600 time points, but in the clean-clone CI run of c90c9c2 it gave one wrong decision at ss_cold at each common mode, which a trtol-1 rerun decided right (design failures, Co-simulation benches at trtol 7 flipped a decision), and the wake-up bench's out edges moved by up to 138 ps against trtol 1. The benches keep trtol 1.
