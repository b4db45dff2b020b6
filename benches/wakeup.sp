Comparator macro held-bias wake-up after 5 us of power-down, released after and before a falling edge
* Cold start from reset, then two 5 us sleeps. The first release comes 1 ns after a falling edge,
* so ready waits almost a cycle; the second 2 ns before one, so the first decision follows 27 ns later.
* The input changes sign at each entry, so the first decision after each wake must move out.
* The first sleep begins 1.3 us after the cold release, with the generator settled and held_ok set;
* the second 0.5 us after the first wake, once the switch has closed again and held_ok is set.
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

* supplies: macro, drivers and capture flops apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* clock
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input
Vin vin 0 pwl(0 -2m 1530n -2m 1530.2n 2m 7030n 2m 7030.2n -2m)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset, cold start, two sleeps
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0
+ 1530n 0 1530.2n {vdd} 6526n {vdd} 6526.2n 0
+ 7030n 0 7030.2n {vdd} 12023n {vdd} 12023.2n 0)
Xpd vdrv 0 pd_src pd logic_driver

* releases that are timed
Vmeasure measure 0 pwl(0 0 5500n 0 5500.1n 1)

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture

* the SR latch powers up with out low
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.control
save clk vin pd measure vdd out ready qout qready xdut.xcore.vbp_held
tran 0.5n 12400n 0 5n
set filetype=binary
write wakeup.raw clk vin pd measure vdd out ready qout qready xdut.xcore.vbp_held
.endc
.end
