Input timing window of the core: 1 mV after 500 mV of the other sign, both stepping late after the falling edge
.param cm=0.4 delay=0 big=500m
.include $ROOT/spice/core.spice
.include $ROOT/benches/fixture.spice

* supplies: core blocks, drivers and capture flop apart
Vbias vdd_bias 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vdrv vdrv 0 {vdd}
Vflop vflop 0 {vdd}

* 20 MHz clock, rising edges at multiples of 50 ns
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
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

* +500, -1, -500, +1 mV at edges 10 to 13 and again at 14 to 17
* Each step starts delay after the falling edge before its rising edge, with a 200 ps ramp. 500 mV
* is half the full scale of the SAR's assumed 1 V differential DAC, a larger step than any residue
* sequence gives.
Vin vin 0 pwl(0 {big}
+ {525n+delay} {big} {525.2n+delay} -1m {575n+delay} -1m {575.2n+delay} {-big}
+ {625n+delay} {-big} {625.2n+delay} 1m {675n+delay} 1m {675.2n+delay} {big}
+ {725n+delay} {big} {725.2n+delay} -1m {775n+delay} -1m {775.2n+delay} {-big}
+ {825n+delay} {-big} {825.2n+delay} 1m)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* core and the ADC's flop, clocked on the falling edge
Xcore vdd_bias vdd_amp vdd_latch vdd_logic 0 inp inn clk pd latch_en
+ seq_ready seq_bias_pd seq_amp_pd seq_hold clk_seq ready out core
Xcapture vflop 0 clk_b out qout capture

* KLU in place of the default sparse solver, as in the other transient benches of the core
.option klu

.control
save clk qout vin vdrv xcore.xpre.load_p xcore.xpre.load_n xcore.eq
tran 0.1n 0.9u 0 0.5n
let half = v(vdrv)[0]/2
let high_level = 0.8*v(vdrv)[0]
let low_level = 0.2*v(vdrv)[0]

let errors = 0
let worst_margin = 1
let eq_opens = 0
let eq_misses = 0
let eq_earliest = 1
let eq_latest = -1
let k = 10
while k <= 17
  let t_edge = k*50n
  let t_from = t_edge - 2n
  let t_to = t_edge + 20n
  let t_capture = t_edge + 49n
  let t_fall_from = t_edge - 27n
  let t_fall_to = t_edge - 20n

* A failed measure keeps its old value, so each one starts from -1 and is tested.
  let level = -1
  meas tran level find v(vin) at=$&t_edge
  if level < -0.6
    echo "edge $&k: no input level"
    quit 1
  end
  let sign = -1
  if level > 0
    let sign = 1
  end
  let t_cross = -1
  meas tran t_cross when v(clk)=half rise=1 from=$&t_from to=$&t_to
  if t_cross < 0
    echo "edge $&k: no clock edge"
    quit 1
  end

* equaliser opening after the falling edge before this one
  let t_clk_fall = -1
  meas tran t_clk_fall when v(clk)=half fall=1 from=$&t_fall_from to=$&t_fall_to
  if t_clk_fall < 0
    echo "edge $&k: no falling clock edge"
    quit 1
  end
  let t_eq_fall = -1
  meas tran t_eq_fall when v(xcore.eq)=half fall=1 from=$&t_clk_fall to=$&t_edge
* An undecided cycle leaves the equaliser open, so eq has no fall to find. It is counted, not failed.
  if t_eq_fall < 0
    let eq_misses = eq_misses + 1
  else
    let eq_delay = t_eq_fall - t_clk_fall
    let eq_opens = eq_opens + 1
    if eq_delay < eq_earliest
      let eq_earliest = eq_delay
    end
    if eq_delay > eq_latest
      let eq_latest = eq_delay
    end
  end

* amplified input of the 1 mV decisions at their edge, signed so that a right one is positive
  if abs(level) < 2e-3
    let load_p = -1
    let load_n = -1
    meas tran load_p find v(xcore.xpre.load_p) at=$&t_cross
    meas tran load_n find v(xcore.xpre.load_n) at=$&t_cross
    if load_p < -0.5
      echo "edge $&k: no level at the load nodes"
      quit 1
    end
    if load_n < -0.5
      echo "edge $&k: no level at the load nodes"
      quit 1
    end
    let margin = sign*(load_p - load_n)
    if margin < worst_margin
      let worst_margin = margin
    end
  end

* the flop's capture at the falling edge must agree
  let q_level = -1
  meas tran q_level find v(qout) at=$&t_capture
  if q_level < -0.5
    echo "edge $&k: no level at the flop"
    quit 1
  end
  let wrong = 0
  if sign > 0
    if q_level < high_level
      let wrong = 1
    end
  else
    if q_level > low_level
      let wrong = 1
    end
  end
  if wrong > 0
    echo "edge $&k: decision of $&level V wrong"
  end
  let errors = errors + wrong
  let k = k + 1
end

let window_margin_mv = worst_margin*1e3
echo "window_errors = $&errors"
echo "window_margin_mv = $&window_margin_mv"
echo "eq_open_misses = $&eq_misses"
if eq_opens > 0
  let eq_open_min_ns = eq_earliest*1e9
  let eq_open_max_ns = eq_latest*1e9
  echo "eq_open_min_ns = $&eq_open_min_ns"
  echo "eq_open_max_ns = $&eq_open_max_ns"
end
.endc
.end
