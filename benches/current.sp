Comparator macro supply current, active at 20 MHz and in power-down with the clock running
* The core and the sequencer's netlist of kit cells are wired as in the macro, but each block
* group draws from its own supply so that its current can be read. Averages cover whole periods.
.include ../spice/core.spice
.include $ROOT/build/gates/sequencer.spice
.include fixture.spice

.param cm=0.4

* supplies: block groups, drivers and capture flop apart
Vbias vdd_bias 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* clock
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* input: 2 mV alternating at every decision
Vin vin 0 pulse(-2m 2m 25n 0.2n 0.2n 49.8n 100n)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* reset, cold start, run, power-down
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Xrst vdrv 0 rst_src rst_n logic_driver
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0 3530n 0 3530.2n {vdd})
Xpd vdrv 0 pd_src pd logic_driver

* macro as core and sequencer, and the ADC's flop
Xcore vdd_bias vdd_amp vdd_latch vdd_logic 0 inp inn clk pd latch_en seq_ready seq_bias_pd seq_amp_pd seq_hold
+ clk_seq ready out core
Xseq vdd_logic 0 clk_seq pd rst_n seq_ready latch_en seq_hold seq_bias_pd seq_amp_pd sequencer
Xqout vflop 0 clk_b out qout capture

* the SR latch powers up with out low
.ic v(xcore.xsr.q)=0 v(xcore.xsr.q_b)={vdd}

* gear integration: trapezoidal rings on the supply currents, step to step
.option method=gear
.tran 0.5n 6500n

* active: 20 periods once the cold start is over
.meas tran bias_a avg i(vbias) from=2500n to=3500n
.meas tran amp_a avg i(vamp) from=2500n to=3500n
.meas tran latch_a avg i(vlatch) from=2500n to=3500n
.meas tran logic_a avg i(vlogic) from=2500n to=3500n
.meas tran active_ready find v(ready) at=3500n
.meas tran active_bias_ua param='-bias_a*1e6'
.meas tran active_amp_ua param='-amp_a*1e6'
.meas tran active_latch_ua param='-latch_a*1e6'
.meas tran active_logic_ua param='-logic_a*1e6'
.meas tran active_ua param='-(bias_a + amp_a + latch_a + logic_a)*1e6'

* power-down: 20 periods after 2 us of settling
.meas tran bias_p avg i(vbias) from=5500n to=6500n
.meas tran amp_p avg i(vamp) from=5500n to=6500n
.meas tran latch_p avg i(vlatch) from=5500n to=6500n
.meas tran logic_p avg i(vlogic) from=5500n to=6500n
.meas tran powerdown_bias_na param='-bias_p*1e9'
.meas tran powerdown_amp_na param='-amp_p*1e9'
.meas tran powerdown_latch_na param='-latch_p*1e9'
.meas tran powerdown_logic_na param='-logic_p*1e9'
.meas tran powerdown_na param='-(bias_p + amp_p + latch_p + logic_p)*1e9'
.end
