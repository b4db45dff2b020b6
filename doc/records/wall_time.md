In the clean-clone CI run of commit e9a8700 (`bash .ci/run` with an empty HOME, 2026-12-24), the whole of `make check` took 2122 s on a machine of 8 cores, as printed by the command itself. That is over the 30 minutes that CI aims at; the six function runs (about 20 minutes each with eight runs sharing the cores) set it, and the item is in `signoff/pending`.
