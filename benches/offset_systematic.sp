Systematic input offset of the core by a fine bisection on a DC differential input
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

.option klu

.control
* Bisection from +-2 mV in eleven steps, to about 2 uV. Each step reads the flop after the
* falling edge at 100 ns, as in the offset bench. The bounds live in shell variables, because
* every transient opens a new plot.
set start = 2e-3
set low = -$start
set high = $start
set above = 0
set below = 0
repeat 11
  let middle = ($low + $high)/2
  alterparam vin = $&middle
  reset
  tran 0.1n 110n 0 0.5n
  meas tran q_level find v(qout) at=105n
  let common_mode = v(cm)[0]
  let threshold = v(vdrv)[0]/2
  let middle = ($low + $high)/2
  if q_level > threshold
    set high = "$&middle"
    set above = 1
  else
    set low = "$&middle"
    set below = 1
  end
end

* A trip point outside the start bounds leaves one side never decided, and no figure is given.
let resolution_uv = ($high - $low)*1e6
echo "common_mode = $&common_mode"
echo "resolution_uv = $&resolution_uv"
if $above = 1
  if $below = 1
    let offset_uv = ($low + $high)/2*1e6
    echo "offset_uv = $&offset_uv"
  else
    echo "every decision was high, so the trip point lies below -$start V"
  end
else
  echo "every decision was low, so the trip point lies above $start V"
end
.endc
.end
