Comparator macro function: cold start, sleep, held-bias wake-up, reconnection and power-down races
* The sequencer runs as its RTL in Verilator co-simulation. Times below are those of the sources,
* 20 MHz clock with rising edges at multiples of 50 ns.
.include ../spice/comparator.spice
.include ../spice/core.spice
.include ../spice/sequencer_cosim.spice
.include fixture.spice

* Relative tolerance 1e-3 here, against the 1e-4 of the precision benches: a 2 mV input is
* judged by clock edges, and at 1e-3 the decisions and edges match a 1e-4 run to 20 ps (Simulator
* tolerance record).
.option reltol=1e-3

* KLU in place of the default sparse solver: the same equations, solved faster (Simulator
* tolerance record). It is kept out of the noise benches, where it breaks .noise.
.option klu

.param cm=0.4
* N_REC of the sequencer: the switch closes N_REC cycles after ready, and pd rises on that edge
.param n_rec=4
.param t_nrec={18575.1e-9 + n_rec * 50e-9}

* supplies: macro, drivers and capture flops apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* clock
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input: 2 mV alternating at every decision, changing mid-cycle
Vin vin 0 pulse(-2m 2m 25n 0.2n 0.2n 49.8n 100n)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset, and a second cold start after a long sleep
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd} 22600n {vdd} 22600.2n 0 22700n 0 22700.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver

* power-down from a pattern and from a rising-edge flop, or-ed
Vpd pd_src 0 pwl(0 {vdd}
+ 226n {vdd} 226.2n 0
+ 2530n 0 2530.2n {vdd} 7526n {vdd} 7526.2n 0
+ 8030n 0 8030.2n {vdd} 8526n {vdd} 8526.2n 0
+ 9130n 0 9130.2n {vdd} 14126n {vdd} 14126.2n 0
+ 14600.3n 0 14600.5n {vdd} 14923n {vdd} 14923.2n 0
+ 15351n 0 15351.2n {vdd} 15673n {vdd} 15673.2n 0
+ 16102n 0 16102.2n {vdd} 16423n {vdd} 16423.2n 0
+ 16853n 0 16853.2n {vdd} 17173n {vdd} 17173.2n 0
+ 18280n 0 18280.2n {vdd} 18526n {vdd} 18526.2n 0
+ {t_nrec} 0 {t_nrec + 0.2e-9} {vdd} 19226n {vdd} 19226.2n 0
+ 21430n 0 21430.2n {vdd} 21726n {vdd} 21726.2n 0
+ 22130n 0 22130.2n {vdd} 22826n {vdd} 22826.2n 0)
Xpda vdrv 0 pd_src pd_a logic_driver
Vpdd pd_d 0 pwl(0 0 17610n 0 17610.2n {vdd} 17910n {vdd} 17910.2n 0)
Xpdflop clk pd_d 0 0 vdrv vdrv pd_b sky130_fd_sc_hd__dfxtp_1
Xpdor pd_a pd_b 0 0 vdrv vdrv pd sky130_fd_sc_hd__or2_2

* decisions that must be valid: from 200 ns after a warm release and 2 us after a cold one, to the next entry
* Each burst lasts only as long as its case needs. A warm one, unless it ends on the N_REC edge on
* purpose, runs past the reconnection and held_ok, so that the next wake is warm again. A window
* holds one to eight decisions.
Vwindow window 0 pwl(0 0
+ 2226n 0 2226.1n 1 2530n 1 2530.1n 0
+ 7726n 0 7726.1n 1 8030n 1 8030.1n 0
+ 8726n 0 8726.1n 1 9130n 1 9130.1n 0
+ 14326n 0 14326.1n 1 14600n 1 14600.1n 0
+ 15123n 0 15123.1n 1 15351n 1 15351.1n 0
+ 15873n 0 15873.1n 1 16102n 1 16102.1n 0
+ 16623n 0 16623.1n 1 16853n 1 16853.1n 0
+ 17373n 0 17373.1n 1 17650n 1 17650.1n 0
+ 18150n 0 18150.1n 1 18280n 1 18280.1n 0
+ 18726n 0 18726.1n 1 {t_nrec} 1 {t_nrec + 0.1e-9} 0
+ 21226n 0 21226.1n 1 21430n 1 21430.1n 0
+ 21926n 0 21926.1n 1 22130n 1 22130.1n 0
+ 24826n 0 24826.1n 1)

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture

* the SR latch powers up with out low
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.control
save clk vin pd window vdd out ready qout qready
tran 0.5n 25200n 0 5n
set filetype=binary
write function.raw clk vin pd window vdd out ready qout qready
.endc
.end
