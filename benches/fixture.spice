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
