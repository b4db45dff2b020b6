Comparator macro warm wake after a long sleep with the clock stopped
* Cold start from reset, one sleep of about {sleep} with the clock stopped, then a warm release
* 2 ns before a falling edge. The input changes sign at entry, so the first decision after the wake
* must move out. The clock is two counted pulse trains in series: a gated free-running clock would
* keep a breakpoint at every edge through the sleep.
.include ../spice/comparator.spice
.include ../spice/core.spice
.include ../spice/sequencer_cosim.spice
.include fixture.spice

* as in the wake-up bench: decisions of a 2 mV input judged by clock edges
.option reltol=1e-3
.option klu

.param cm=0.2 sleep=1m
* entry 5 ns after the falling edge at 1525 ns; the first train ends low at 1550 ns
.param tenter=1530n
* the second train starts on the 50 ns grid and runs four cycles before the release
.param tsleep={sleep}
.param trestart={1550n + 50n*ceil(tsleep/50n)}
.param trelease={trestart + 223n}
.param tstop={trelease + 400n}
* a long step through the sleep, where nothing switches, and never longer than 1/2000 of it
.param tmax={max(40n, tsleep/2000)}

* supplies: macro, drivers and capture flops apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* clock: 31 cycles, a stop, then free-running from trestart
Vclk_run clk_run 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n 31)
Vclk_wake clk_src clk_run pulse(0 {vdd} {trestart} 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input
Vin vin 0 pwl(0 -2m {tenter} -2m {tenter+0.2n} 2m)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset, cold start, one sleep
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0 {tenter} 0 {tenter+0.2n} {vdd} {trelease} {vdd} {trelease+0.2n} 0)
Xpd vdrv 0 pd_src pd logic_driver

* the release that is timed
Vmeasure measure 0 pwl(0 0 {tenter} 0 {tenter+0.1n} 1)

* macro and the ADC's flops
Xdut vdd 0 inp inn clk pd rst_n out ready comparator
Xqout vflop 0 clk_b out qout capture
Xqready vflop 0 clk_b ready qready capture

* the SR latch powers up with out low
.ic v(xdut.xcore.xsr.q)=0 v(xdut.xcore.xsr.q_b)={vdd}

.tran 0.5n {tstop} 0 {tmax}

.control
save clk vin pd measure vdd out ready qout qready xdut.xcore.vbp_held
run
set filetype=binary
write holdtime.raw clk vin pd measure vdd out ready qout qready xdut.xcore.vbp_held
.endc
.end
