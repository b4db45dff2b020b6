Comparator macro function: cold start, sleep, held-bias wake-up, reconnection and power-down races
* The sequencer runs as its RTL in Verilator co-simulation. Times below are those of the sources,
* 20 MHz clock with rising edges at multiples of 50 ns.
.include ../spice/comparator.spice
.include ../spice/core.spice
.include ../spice/sequencer_cosim.spice
.include fixture.spice

* Relative tolerance 1e-3 here, against the 1e-4 of the precision benches: a 2 mV input is
* judged by clock edges, and at 1e-3 the decisions and edges match a 1e-4 run to 20 ps (README, Simulator
* tolerance).
.option reltol=1e-3

* KLU in place of the default sparse solver: the same equations, solved faster (README, Simulator
* tolerance). It is kept out of the noise benches, where it breaks .noise.
.option klu

.param cm=0.4
* N_REC of the sequencer: the switch closes N_REC cycles after ready, and pd rises on that edge
.param n_rec=4
.param t_nrec={21375.1e-9 + n_rec * 50e-9}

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
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd} 26000n {vdd} 26000.2n 0 26100n 0 26100.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver

* power-down from a pattern and from a rising-edge flop, or-ed
Vpd pd_src 0 pwl(0 {vdd}
+ 226n {vdd} 226.2n 0
+ 3030n 0 3030.2n {vdd} 8026n {vdd} 8026.2n 0
+ 9030n 0 9030.2n {vdd} 9526n {vdd} 9526.2n 0
+ 10130n 0 10130.2n {vdd} 15126n {vdd} 15126.2n 0
+ 15900.3n 0 15900.5n {vdd} 16223n {vdd} 16223.2n 0
+ 16951n 0 16951.2n {vdd} 17273n {vdd} 17273.2n 0
+ 18002n 0 18002.2n {vdd} 18323n {vdd} 18323.2n 0
+ 19053n 0 19053.2n {vdd} 19373n {vdd} 19373.2n 0
+ 21080n 0 21080.2n {vdd} 21326n {vdd} 21326.2n 0
+ {t_nrec} 0 {t_nrec + 0.2e-9} {vdd} 22026n {vdd} 22026.2n 0
+ 24530n 0 24530.2n {vdd} 24826n {vdd} 24826.2n 0
+ 25530n 0 25530.2n {vdd} 26226n {vdd} 26226.2n 0)
Xpda vdrv 0 pd_src pd_a logic_driver
Vpdd pd_d 0 pwl(0 0 20110n 0 20110.2n {vdd} 20410n {vdd} 20410.2n 0)
Xpdflop clk pd_d 0 0 vdrv vdrv pd_b sky130_fd_sc_hd__dfxtp_1
Xpdor pd_a pd_b 0 0 vdrv vdrv pd sky130_fd_sc_hd__or2_2

* decisions that must be valid: from 200 ns after a warm release and 2 us after a cold one, to the next entry
Vwindow window 0 pwl(0 0
+ 2226n 0 2226.1n 1 3030n 1 3030.1n 0
+ 8226n 0 8226.1n 1 9030n 1 9030.1n 0
+ 9726n 0 9726.1n 1 10130n 1 10130.1n 0
+ 15326n 0 15326.1n 1 15900n 1 15900.1n 0
+ 16423n 0 16423.1n 1 16951n 1 16951.1n 0
+ 17473n 0 17473.1n 1 18002n 1 18002.1n 0
+ 18523n 0 18523.1n 1 19053n 1 19053.1n 0
+ 19573n 0 19573.1n 1 20150n 1 20150.1n 0
+ 20650n 0 20650.1n 1 21080n 1 21080.1n 0
+ 21526n 0 21526.1n 1 {t_nrec} 1 {t_nrec + 0.1e-9} 0
+ 24026n 0 24026.1n 1 24530n 1 24530.1n 0
+ 25026n 0 25026.1n 1 25530n 1 25530.1n 0
+ 28226n 0 28226.1n 1)

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture

* the SR latch powers up with out low
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.control
save clk vin pd window vdd out ready qout qready
tran 0.5n 28600n 0 5n
set filetype=binary
write function.raw clk vin pd window vdd out ready qout qready
.endc
.end
