Comparator macro cold start of the bias generator, held node starting at vdd and at vss
* Two runs of one macro, released after reset. The co-simulated sequencer is one model a process,
* so the second start point is a second transient, not a second instance. out starts low and the
* input is positive, so the first decision after ready must move out.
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
.param held0={vdd}

* supplies: macro, drivers and capture flops apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* clock
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input
Vin vin 0 2m
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset, then release just after a falling edge
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0)
Xpd vdrv 0 pd_src pd logic_driver

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture
* the SR latch powers up with out low
.ic v(xdut.xcore.vbp_held)={held0} v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.control
set filetype=binary
save clk vin pd vdd out ready qout qready xdut.xcore.vbp_held
tran 0.5n 2600n 0 5n
write coldstart_hi.raw clk vin pd vdd out ready qout qready xdut.xcore.vbp_held
alterparam held0=0
reset
save clk vin pd vdd out ready qout qready xdut.xcore.vbp_held
tran 0.5n 2600n 0 5n
write coldstart_lo.raw clk vin pd vdd out ready qout qready xdut.xcore.vbp_held
.endc
.end
