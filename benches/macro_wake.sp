Comparator macro warm wake after 5 us of power-down, whole macro with its sequencer as transistors
* Cold start from reset, then one 5 us sleep released 1 ns after a falling edge. The input changes
* sign at entry, so the first decision after the wake must move out.
.include ../spice/comparator.spice
.include ../spice/core.spice
.include $ROOT/build/flow/sequencer.spice
.include fixture.spice

* Relative tolerance and solver as in the wakeup bench (Simulator tolerance record)
.option reltol=1e-3
.option klu

.param cm=0.2

* supplies: macro, drivers and capture flops apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* clock
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input
Vin vin 0 pwl(0 -2m 1530n -2m 1530.2n 2m)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset, cold start, one sleep
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0
+ 1530n 0 1530.2n {vdd} 6526n {vdd} 6526.2n 0)
Xpd vdrv 0 pd_src pd logic_driver

* only the warm release is timed
Vmeasure measure 0 pwl(0 0 5500n 0 5500.1n 1)

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture

* the SR latch powers up with out low
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.control
save clk vin pd measure vdd out ready qout qready
tran 0.5n 6760n 0 5n
set filetype=binary
write macro_wake.raw clk vin pd measure vdd out ready qout qready
.endc
.end
