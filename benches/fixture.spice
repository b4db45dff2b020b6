* Bench drivers and loads of the macro's benches

* clock from a 200 ps source edge, and its inverse for the falling-edge capture
.subckt clock_driver vdrv vss source clk clk_b
Xbuf source vss vss vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
Xinv clk vss vss vdrv vdrv clk_b sky130_fd_sc_hd__clkinv_2
.ends clock_driver

* logic input of the macro
.subckt logic_driver vdrv vss source out
Xbuf source vss vss vdrv vdrv out sky130_fd_sc_hd__buf_2
.ends logic_driver

* the ADC's flop on out or ready, with 10 fF of wire
.subckt capture vflop vss clk_b d q
Xflop clk_b d vss vss vflop vflop q sky130_fd_sc_hd__dfxtp_1
Cwire d vss 10f
.ends capture

* differential input through 2 kOhm a side
.subckt input_source vin cm inp inn
Ep sp cm vin 0 0.5
En sn cm vin 0 -0.5
Rp sp inp 2k
Rn sn inn 2k
.ends input_source

* bias of a block bench: one tail unit as a diode, its current set by a poly resistor
* About 5 uA at tt, like the generator, but without its constant-gm tracking; a block bench
* uses it where the generator and hold capacitor are not drawn.
.subckt bench_bias vdd vss vbp
Xunit vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr1 vbp mid vss sky130_fd_pr__res_high_po w=1 l=220
Xr2 mid vss vss sky130_fd_pr__res_high_po w=1 l=220
.ends bench_bias
