Load of the macro's inputs on their drivers, as the charge that a 200 ps rising edge draws divided by the supply, from `make pin-loads` (`signoff sim datasheet/datasheet.toml pins`, benches/pins.sp, the three drawn cells extracted and the sequencer as its routed kit-cell netlist) of 2026-12-24 on commit 8a9e0f5 with the bench's routed-netlist include not yet committed.

| Pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| clk | 2.51 fF | 2.34 fF | 2.60 fF |
| pd | 8.42 fF | 8.06 fF | 8.86 fF |
| rst_n | 2.04 fF | 1.94 fF | 2.17 fF |
