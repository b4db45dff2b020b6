Input offset of the core by bisection on a DC differential input
.param cm=0.4 vin=0
.include $ROOT/spice/core.spice
.include $ROOT/benches/fixture.spice

* supplies: core blocks, drivers and capture flop apart
Vbias vdd_bias 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* 20 MHz clock, rising edges at 25 and 75 ns
Vclk clk_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
Xclk vdrv 0 clk_src clk clk_b clock_driver

* sequencer inputs held in the run state
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Xlatch_en_drv vdrv 0 high_src latch_en logic_driver
Xready_drv vdrv 0 high_src seq_ready logic_driver
Xbias_pd_drv vdrv 0 low_src seq_bias_pd logic_driver
Xamp_pd_drv vdrv 0 low_src seq_amp_pd logic_driver
Xhold_drv vdrv 0 low_src seq_hold logic_driver
Xpd_drv vdrv 0 low_src pd logic_driver

* DC input under search
Vin vin_node 0 {vin}
Vcm cm 0 {cm}
Xin vin_node cm inp inn input_source

* core and the ADC's flop, clocked on the falling edge
Xcore vdd_bias vdd_amp vdd_latch vdd_logic 0 inp inn clk pd latch_en
+ seq_ready seq_bias_pd seq_amp_pd seq_hold clk_seq ready out core
Xcapture vflop 0 clk_b out qout capture

* KLU in place of the default sparse solver: the same equations, solved faster (Simulator
* tolerance record). It is kept out of the noise benches, where it breaks .noise.
.option klu

.control
* generator current at the operating point
op
let bias_ua = -i(vbias)*1e6
echo "bias_ua = $&bias_ua"

* bisection from +-20 mV in eight steps, to 0.16 mV
* Each step is two clock cycles from the operating point, and the decision of the edge at 75 ns,
* the first to follow a decision, is read from the flop after the falling edge at 100 ns. Read at
* the second edge and at the third, both in ten steps, eight samples at tt, cm 0.2 gave the same
* offsets to the last digit (the third in the CI run of 9b1d1fd, the second in a scratch run on
* 83e70f3 with this reading as a local change). The bounds live in shell variables, because every transient opens a new plot.
set low = -20e-3
set high = 20e-3
repeat 8
  let middle = ($low + $high)/2
  alterparam vin = $&middle
  reset
  tran 0.1n 110n 0 0.5n
  meas tran q_level find v(qout) at=105n
  let threshold = v(vdrv)[0]/2
  let middle = ($low + $high)/2
  if q_level > threshold
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end

* the trip point lies between the last two bounds
let offset_mv = ($low + $high)/2*1e3
let resolution_mv = ($high - $low)*1e3
echo "resolution_mv = $&resolution_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
