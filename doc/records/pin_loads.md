Load of the macro's inputs on their drivers, as the charge that a 200 ps rising edge draws divided by the supply, from `signoff sim datasheet/datasheet.toml pins` (benches/pins.sp, the three cells extracted and the sequencer as its synthesised kit-cell netlist) on 2026-12-24 on commit 554f560 with the bench not yet committed.

| Pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| clk | 2.53 fF | 2.36 fF | 2.62 fF |
| pd | 8.77 fF | 8.30 fF | 9.25 fF |
