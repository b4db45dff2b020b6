# CI wall time

In the clean-clone CI run of commit 8c4c0c6 (`bash .ci/run` with an empty HOME, 2026-12-25), the whole of `make check` took 1649 s on the machine of 8 cores, as printed by the command itself: 1444 s for the macro's rows and 101 s for its three planted faults, with the drawn leaves' configuration (386 s of rows and 11 s for its two faults) and the top cell's (1301 s of rows and 7 s for its fault) running beside them. The top cell's new wake_overdrive bench, twelve runs of the whole extracted macro at trtol 1, took 131 run-minutes (the longest run 12.5 minutes), and it ran beside the macro's rows for most of their time, so every bench took longer: the function bench 80.0 run-minutes against 35.7 in the run of c7897a6, and the offset bench 45.7 against 12.8. The whole stays within the 30 minutes that CI aims at, with little to spare on a slow day.

In the clean-clone CI run of commit c7897a6 (`bash .ci/run` with an empty HOME, 2026-12-25), the whole of `make check` took 794 s on the machine of 8 cores, as printed by the command itself: 656 s for the macro's rows and 69 s for its three planted faults, with the drawn leaves' configuration (240 s of rows and 8 s for its two faults) and the top cell's (278 s for the warm wake of the whole extracted macro at four corners, 6 s for its fault, and about 20 s for its DRC, LVS, extraction and LEF) running beside them, and the rest for the build and the unit tests. The top cell's configuration adds four runs of 1 to 2 minutes each, and its build, the top cell with its LEF, adds a few seconds after the flow.

In the clean-clone CI run of commit 6a5db25 (`bash .ci/run` with an empty HOME, 2026-12-25), the whole of `make check` took 587 s on the machine of 8 cores, as printed by the command itself: 467 s for the macro's rows and 63 s for its three planted faults, with the drawn leaves' configuration (128 s of rows and 7 s for its two faults) running beside them, and the rest for the build and the unit tests. That run was the first with all six leaves extracted in every bench of the macro; drawing the bias generator, the hold block and the clock gate added no time that stands out from the spread between runs, and their three benches in the drawn leaves' configuration take about 2 run-minutes at each corner.

In the clean-clone CI run of commit 1e904d2 (`bash .ci/run` with an empty HOME, 2026-12-25), the whole of `make check` took 677 s on the machine of 8 cores, as printed by the command itself: 548 s for the macro's rows and 62 s for its three planted faults, with the drawn core's configuration (65 s of rows) running beside them, and the rest for the build and the unit tests. That run added the recovery and SAR benches (six runs each) and eleven edges to the model bench. Its function bench took 3.8 min for its longest run, against 9.6 min in the run of 33cc892 with the same deck, so the machine itself ran that day at about two and a half times its earlier speed, and the figure below for 33cc892 is the better guide to a slow day. The benches added here took 5.3 run-minutes in this run; at the speed of the run of 33cc892 that would be about 13 run-minutes, under 2 minutes of wall time with eight runs at once.

In the clean-clone CI run of commit 33cc892 (`bash .ci/run` with an empty HOME, 2026-12-24), the whole of `make check` took 1406 s on the machine of 8 cores, as printed by the command itself: about 110 s of build and unit tests, 1192 s for the macro's rows and 103 s for its three planted faults, with the drawn core's configuration (158 s of rows) running beside them. That is within the 30 minutes that CI aims at. The same benches took 1486 s in the CI run of fa18448, which changed only documents and comments, and those of attempt 5 took 1483 s and 1626 s in two runs (attempts 5 and 6), so a run on this machine varies by about a tenth from one to the next.

| Attempt | Commit | Change | make check |
|---|---|---|---|
| 1 | e9a8700 | 5 ns maximum step in the long benches, the two configurations side by side | 2122 s |
| 2 | 8c217ff | reltol 1e-3 in the function, wakeup and coldstart benches (a function run 750 to 790 s in place of 1000 to 1205 s); the model, logic and flow benches, three faults and the flow in the build added in the same run | 2701 s |
| 3 | 9b1d1fd | the decision and model benches measure from 1 us in place of 2.6 us (the same decision times to 1 ps at ss_cold, tt and ff_hot) | 2501 s |
| 4 | c90c9c2 | trtol 7 in the co-simulation benches, current windows of ten periods from 1.1 us and from 0.97 us after entry, offset bisection in eight steps read at the second edge, the build's parts side by side | 1541 s, but the function row failed at ss_cold (design failures, Co-simulation benches at trtol 7 flipped a decision) |
| 5 | 8dd6074 | trtol 1 again; the KLU solver in the transient benches; the decision and model benches measure from 0.5 us | 1483 s |
| 6 | 6ac68d6 | the benches of attempt 5, with documents changed | 1626 s |
| 7 | 33cc892 | the function bench's bursts cut to what each case needs (25.2 us in place of 28.6 us, 176 decisions in place of 244; in scratch runs of the three new decks on 6ac68d6 with local changes: at tt, cm 0.2 the same 25 pd and ready edges as the CI run of 6ac68d6 within 1 ps, and its 171 out edges outside the cut stretches within 7 ps); the wakeup bench sleeps 1.3 us after the cold release and 0.5 us after the first wake (the same wake-up times to 0.5 ps at ss_cold, cm 0.2, and the held bias before each sleep within 10 uV); the decision bench reads ten edges (1.2435 ns at ss_cold, -40 C, cm 0.2, as before) | 1406 s |
| 8 | 1e904d2 | recovery bench and SAR bench added (rows recovery_errors, recovery_time, sar_errors), model bench with falling sizes; the equaliser and its release delay in the circuits | 677 s |
| 9 | 6a5db25 | every leaf drawn and simulated extracted in the macro (bias generator, hold block and clock gate added); the drawn leaves' configuration gained three benches at four corners and one fault | 587 s |
| 10 | c7897a6 | the top cell's own configuration (DRC, LVS, extraction, LEF, the whole-macro warm wake at four corners and one fault) beside the other two; wire loads between blocks from the top cell's extraction | 794 s |
| 11 | 8c4c0c6 | the top cell's wake_overdrive bench (twelve runs of the whole extracted macro, five wakes each, trtol 1, the clock stopped through each sleep) | 1649 s |

signoff starts the rows in the order of the locked limits, eight runs at a time, and a run takes about 2.4 times as long with eight beside it as with three, so the whole is set by the run-seconds of work. In the run of 33cc892 the macro's rows took about 8,900 run-seconds: the function bench 3346 (six runs), the offset bench 2164 (60 runs), the wakeup bench 842 (six runs), the current bench 802 (three runs, which start late by the row order and end last) and the decision bench 625 (twelve runs).
