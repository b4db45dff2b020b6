Comparator macro supply current, active at 20 MHz and in power-down with the clock running
* The core and the sequencer's netlist of kit cells are wired as in the macro, but each block
* group draws from its own supply so that its current can be read. Each supply's charge over
* whole periods is integrated on a capacitor, which ngspice integrates with the same Gear formula as
* the devices' charges, so the clock edges leave no error in it. A plain average of the sampled
* currents was off by up to 2 nA in power-down. A known load on the clock shows the resolution.
.include ../spice/core.spice
.include $ROOT/build/flow/sequencer.spice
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

* known load: 2 nA through a resistor, and 20 fF to the clock, which must add nothing
Vknown known 0 {vdd}
Rknown known 0 {vdd/2n}
Cknown known clk 20f

* charge integrators, held at zero until their window opens
* active: 20 periods once the cold start is over; power-down: 20 periods after 2 us of settling
Vreset_a reset_a 0 pwl(0 1 2499n 1 2500n 0 3501n 0 3502n 1)
Vreset_p reset_p 0 pwl(0 1 5499n 1 5500n 0)
.model integrator_reset sw vt=0.5 vh=0.1 ron=1 roff=1e15
.subckt integrator reset out cap=1p
C1 out 0 {cap}
S1 out 0 reset 0 integrator_reset
.ends integrator
Fbias_a 0 q_bias_a vbias 1
Famp_a 0 q_amp_a vamp 1
Flatch_a 0 q_latch_a vlatch 1
Flogic_a 0 q_logic_a vlogic 1
Fbias_p 0 q_bias_p vbias 1
Famp_p 0 q_amp_p vamp 1
Flatch_p 0 q_latch_p vlatch 1
Flogic_p 0 q_logic_p vlogic 1
Fknown_p 0 q_known_p vknown 1
Xbias_a reset_a q_bias_a integrator cap=10p
Xamp_a reset_a q_amp_a integrator cap=10p
Xlatch_a reset_a q_latch_a integrator cap=10p
Xlogic_a reset_a q_logic_a integrator cap=10p
Xbias_p reset_p q_bias_p integrator cap=0.1p
Xamp_p reset_p q_amp_p integrator cap=0.1p
Xlatch_p reset_p q_latch_p integrator cap=0.1p
Xlogic_p reset_p q_logic_p integrator cap=0.1p
Xknown_p reset_p q_known_p integrator cap=0.1p

* gear integration: trapezoidal rings on the supply currents, step to step
.option method=gear
.tran 0.5n 6500n 0 5n

* active: charge over 1 us, the integrators' voltage times 10 pF
.meas tran active_ready find v(ready) at=3500n
.meas tran bias_a find v(q_bias_a) at=3500n
.meas tran amp_a find v(q_amp_a) at=3500n
.meas tran latch_a find v(q_latch_a) at=3500n
.meas tran logic_a find v(q_logic_a) at=3500n
.meas tran active_bias_ua param='-bias_a*10p/1u*1e6'
.meas tran active_amp_ua param='-amp_a*10p/1u*1e6'
.meas tran active_latch_ua param='-latch_a*10p/1u*1e6'
.meas tran active_logic_ua param='-logic_a*10p/1u*1e6'
.meas tran active_ua param='active_bias_ua + active_amp_ua + active_latch_ua + active_logic_ua'

* power-down: charge over 1 us, the integrators' voltage times 0.1 pF
.meas tran bias_p find v(q_bias_p) at=6500n
.meas tran amp_p find v(q_amp_p) at=6500n
.meas tran latch_p find v(q_latch_p) at=6500n
.meas tran logic_p find v(q_logic_p) at=6500n
.meas tran known_p find v(q_known_p) at=6500n
.meas tran powerdown_bias_na param='-bias_p*0.1p/1u*1e9'
.meas tran powerdown_amp_na param='-amp_p*0.1p/1u*1e9'
.meas tran powerdown_latch_na param='-latch_p*0.1p/1u*1e9'
.meas tran powerdown_logic_na param='-logic_p*0.1p/1u*1e9'
.meas tran powerdown_na param='powerdown_bias_na + powerdown_amp_na + powerdown_latch_na + powerdown_logic_na'
.meas tran powerdown_known_na param='-known_p*0.1p/1u*1e9'
.meas tran powerdown_resolution_na param='abs(powerdown_known_na - 2)'
.end
