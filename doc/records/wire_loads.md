Wire loads between the core's blocks, from `make wire-loads WIRE_BEFORE=e1f5ed5` of 2026-12-25 20:14 UTC on commit d95804f. Each estimate of spice/core.spice (a capacitor to vss) is set against the wiring that the top cell's extraction puts on the same net, less the wiring inside the leaves on their own pins, which each leaf's extraction already carries in every bench. Wiring is every extracted capacitance of the net's wires (to ground and coupling to other nets), not the gates and junctions of the devices on it.

The earlier column holds the estimates of commit e1f5ed5, set against the same extraction.

| Net | Leaf pins | Top cell, whole net (fF) | Inside the leaves (fF) | Between the leaves (fF) | Earlier estimate (fF) | Earlier against it | Estimate (fF) | Estimate against it |
|---|---|---|---|---|---|---|---|---|
| clk | clockgate.clk | 9.2 | 0.7 | 8.5 | 9.0 | covers it | 9.0 | covers it |
| pd | clockgate.pd, srlatch.pd | 16.3 | 2.0 | 14.3 | 15.0 | covers it | 15.0 | covers it |
| latch_en | clockgate.latch_en | 2.8 | 0.9 | 2.0 | 2.0 | covers it | 2.0 | covers it |
| seq_ready | clockgate.seq_ready | 2.4 | 0.7 | 1.7 | 2.0 | covers it | 2.0 | covers it |
| seq_bias_pd | clockgate.seq_bias_pd | 1.9 | 0.8 | 1.1 | 2.0 | covers it | 2.0 | covers it |
| seq_amp_pd | clockgate.seq_amp_pd | 3.1 | 0.7 | 2.3 | 3.0 | covers it | 3.0 | covers it |
| seq_hold | clockgate.seq_hold | 3.7 | 0.7 | 3.0 | 3.0 | covers it | 3.0 | covers it |
| clk_seq | clockgate.clk_seq | 6.3 | 2.9 | 3.3 | 4.0 | covers it | 4.0 | covers it |
| clk_latch | clockgate.clk_latch, strongarm.clk | 16.3 | 6.8 | 9.5 | 10.0 | covers it | 10.0 | covers it |
| ready | clockgate.ready, strongarm.ready, srlatch.ready | 18.8 | 4.6 | 14.3 | 11.0 | low, within half | 15.0 | covers it |
| bias_pd | clockgate.bias_pd, bias.bias_pd | 4.3 | 1.9 | 2.5 | 3.0 | covers it | 3.0 | covers it |
| amp_pd | clockgate.amp_pd, preamp.amp_pd | 29.7 | 8.3 | 21.5 | 21.0 | low, within half | 22.0 | covers it |
| hold | clockgate.hold, hold.hold | 7.4 | 2.2 | 5.2 | 6.0 | covers it | 6.0 | covers it |
| vbp_gen | bias.vbp_gen, hold.vbp_gen | 23.4 | 21.6 | 1.7 | 2.0 | covers it | 2.0 | covers it |
| vbp_held | hold.vbp_held, preamp.vbp | 63.7 | 61.2 | 2.6 | 3.0 | covers it | 3.0 | covers it |
| inp | preamp.inp | 17.0 | 16.0 | 1.0 | 2.0 | covers it | 2.0 | covers it |
| inn | preamp.inn | 17.1 | 16.1 | 1.0 | 2.0 | covers it | 2.0 | covers it |
| eq | preamp.eq, strongarm.eq | 6.1 | 1.5 | 4.5 | 5.0 | covers it | 5.0 | covers it |
| amp_p | preamp.outp, strongarm.inp | 11.7 | 10.3 | 1.3 | 2.0 | covers it | 2.0 | covers it |
| amp_n | preamp.outn, strongarm.inn | 11.8 | 10.2 | 1.5 | 2.0 | covers it | 2.0 | covers it |
| arm_p | strongarm.outp, srlatch.outp | 9.1 | 5.8 | 3.3 | 4.0 | covers it | 4.0 | covers it |
| arm_n | strongarm.outn, srlatch.outn | 9.2 | 5.8 | 3.4 | 4.0 | covers it | 4.0 | covers it |
| out | srlatch.out | 3.5 | 1.6 | 1.9 | 2.0 | covers it | 2.0 | covers it |

Written by scripts/wire_loads.py; do not edit it by hand.
