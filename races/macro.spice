* Macro, drivers and capture flops of the race benches
.include ../spice/comparator.spice
.include ../spice/core.spice
.include sequencer.spice
.include ../benches/fixture.spice

* Relative tolerance 1e-3 as in the function bench, which judges decisions by clock edges too
.option reltol=1e-3

* supplies: macro, drivers and capture flops apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* clock, rising edges at multiples of 50 ns
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input: 2 mV alternating at every decision, or a fixed level around each sleep
* Before each sleep the input is held, and it changes sign during the sleep, so the first decision
* after a warm wake must move out.
Valt alt 0 pulse(-2m 2m 25n 0.2n 0.2n 49.8n 100n)
Bvin vin 0 v = v(select) > 0.5 ? v(alt) : v(fixed)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset once, before the cold start
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver
Xpd vdrv 0 pd_src pd logic_driver

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture

* the SR latch powers up with out low
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}
