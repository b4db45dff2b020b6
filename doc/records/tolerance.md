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
