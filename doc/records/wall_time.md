In the clean-clone CI run of commit 9b1d1fd (`bash .ci/run` with an empty HOME, 2026-12-24), the whole of `make check` took 2501 s on the machine of 8 cores, as printed by the command itself: about 160 s of build (the OpenROAD flow takes most of it), 2158 s for the macro's rows and 159 s for its three planted faults, with the drawn core's configuration running beside them. That is over the 30 minutes that CI aims at, and the item stays in `signoff/pending`.

| Attempt | Commit | Change | make check |
|---|---|---|---|
| 1 | e9a8700 | 5 ns maximum step in the long benches, the two configurations side by side | 2122 s |
| 2 | 8c217ff | reltol 1e-3 in the function, wakeup and coldstart benches (a function run 750 to 790 s in place of 1000 to 1205 s); the model, logic and flow benches, three faults and the flow in the build added in the same run | 2701 s |
| 3 | 9b1d1fd | the decision and model benches measure from 1 us in place of 2.6 us (the same decision times to 1 ps at ss_cold, tt and ff_hot) | 2501 s |

signoff starts the rows in the order of the locked limits, eight runs at a time, and a run takes about 2.4 times as long with eight beside it as with three, so the whole is set by about 16,000 run-seconds of work. The offset bench (60 runs, about 4000 run-seconds), the function bench (about 4500) and the current bench (three runs of about 700 s, started late by the row order) are the largest shares.
