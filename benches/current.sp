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
Vpd pd_src 0 pwl(0 {vdd} 226n {vdd} 226.2n 0 1630n 0 1630.2n {vdd})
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
* Active: 10 periods from 1.1 us, four cycles after ready. In a scratch run of a draft of this deck
* at ss_cold (the slowest cold start), on 83e70f3 with local changes, a window from 1.0 us read 48.453 uA against 48.441 uA over 2.5 to 3.5 us
* in the CI run of 9b1d1fd.
* Power-down: 10 periods from 0.97 us after entry. The current still falls then, as the sleeping
* nodes discharge: in the same scratch run at ss_cold it read 2.56 nA over 0.97 to 1.47 us after
* entry and 1.86 nA over the next 0.5 us, and the CI run of 9b1d1fd 1.43 nA from 1.97 us after it.
* So the figure reads above the settled current.
Vreset_a reset_a 0 pwl(0 1 1099n 1 1100n 0 1601n 0 1602n 1)
Vreset_p reset_p 0 pwl(0 1 2599n 1 2600n 0)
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
Xbias_a reset_a q_bias_a integrator cap=5p
Xamp_a reset_a q_amp_a integrator cap=5p
Xlatch_a reset_a q_latch_a integrator cap=5p
Xlogic_a reset_a q_logic_a integrator cap=5p
Xbias_p reset_p q_bias_p integrator cap=0.05p
Xamp_p reset_p q_amp_p integrator cap=0.05p
Xlatch_p reset_p q_latch_p integrator cap=0.05p
Xlogic_p reset_p q_logic_p integrator cap=0.05p
Xknown_p reset_p q_known_p integrator cap=0.05p

* KLU in place of the default sparse solver: the same equations, solved faster (Simulator
* tolerance record). It is kept out of the noise benches, where it breaks .noise.
.option klu

* gear integration: trapezoidal rings on the supply currents, step to step
.option method=gear
.tran 0.5n 3100n 0 5n

* active: charge over 0.5 us, the integrators' voltage times 5 pF; ready is read as the window opens
.meas tran active_ready find v(ready) at=1100n
.meas tran bias_a find v(q_bias_a) at=1600n
.meas tran amp_a find v(q_amp_a) at=1600n
.meas tran latch_a find v(q_latch_a) at=1600n
.meas tran logic_a find v(q_logic_a) at=1600n
.meas tran active_bias_ua param='-bias_a*5p/0.5u*1e6'
.meas tran active_amp_ua param='-amp_a*5p/0.5u*1e6'
.meas tran active_latch_ua param='-latch_a*5p/0.5u*1e6'
.meas tran active_logic_ua param='-logic_a*5p/0.5u*1e6'
.meas tran active_ua param='active_bias_ua + active_amp_ua + active_latch_ua + active_logic_ua'

* power-down: charge over 0.5 us, the integrators' voltage times 0.05 pF
.meas tran bias_p find v(q_bias_p) at=3100n
.meas tran amp_p find v(q_amp_p) at=3100n
.meas tran latch_p find v(q_latch_p) at=3100n
.meas tran logic_p find v(q_logic_p) at=3100n
.meas tran known_p find v(q_known_p) at=3100n
.meas tran powerdown_bias_na param='-bias_p*0.05p/0.5u*1e9'
.meas tran powerdown_amp_na param='-amp_p*0.05p/0.5u*1e9'
.meas tran powerdown_latch_na param='-latch_p*0.05p/0.5u*1e9'
.meas tran powerdown_logic_na param='-logic_p*0.05p/0.5u*1e9'
.meas tran powerdown_na param='powerdown_bias_na + powerdown_amp_na + powerdown_latch_na + powerdown_logic_na'
.meas tran powerdown_known_na param='-known_p*0.05p/0.5u*1e9'
.meas tran powerdown_resolution_na param='abs(powerdown_known_na - 2)'
.end
