SR latch delay behind the StrongARM and the preamp, 1 mV alternating in sign
.include $ROOT/benches/fixture.spice

* supplies: latches, clock driver, logic drivers and capture flop apart
Vlatch vdd_latch 0 {vdd}
Vclkdrv vclk 0 {vdd}
Vlogic vlogic 0 {vdd}
Vflop vflop 0 {vdd}

* 20 MHz clock, rising edges at multiples of 50 ns
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vclk 0 clk_src clk clk_b clock_driver

* run state
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Xready_drv vlogic 0 high_src ready logic_driver
Xpd_drv vlogic 0 low_src pd logic_driver

* 1 mV at the preamp's input, positive for the edges at odd multiples of 50 ns, through 2 kOhm a side
Vin vin 0 pulse(-1m 1m 25n 0.2n 0.2n 49.8n 100n)
Vcm cm 0 0.4
Xin vin cm inp inn input_source

* the drawn preamp from a bench bias sets the StrongARM's input common mode and edges
Vamp vdd_amp 0 {vdd}
Xbias vdd_amp 0 vbp bench_bias
Xamp_pd_drv vlogic 0 low_src amp_pd logic_driver
Xpre vdd_amp 0 inp inn vbp amp_pd eq amp_p amp_n preamp
Cw_amp_p amp_p 0 2f
Cw_amp_n amp_n 0 2f

* StrongARM, SR latch and the ADC's flop, clocked on the falling edge
Xarm vdd_latch 0 clk amp_p amp_n arm_p arm_n eq ready strongarm
Xsr vdd_latch 0 arm_p arm_n pd ready out srlatch
Xcapture vflop 0 clk_b out qout capture
.ic v(xsr.q)=0 v(xsr.q_b)={vdd}

.control
save arm_p arm_n out qout vdd_latch cm
tran 0.01n 500n 0 0.1n
let half = v(vdd_latch)[0]/2
let high_level = 0.8*v(vdd_latch)[0]
let low_level = 0.2*v(vdd_latch)[0]

* decisions from the third edge, so that out toggles at each one
let first = 2
let last = 9
let worst_rise = 0
let worst_fall = 0
let errors = 0
let k = first
while k <= last
  let t_from = k*50n
  let t_to = t_from + 20n
  let t_capture = t_from + 49n
  let positive = k - 2*floor(k/2)
  let wrong = 0

* A failed measure keeps its old value, so each one starts from -1.
  let t_arm = -1
  let t_out = -1
  if positive > 0
    meas tran t_arm when v(arm_n)=half fall=1 from=$&t_from to=$&t_to
  else
    meas tran t_arm when v(arm_p)=half fall=1 from=$&t_from to=$&t_to
  end
  if t_arm < 0
    let wrong = 1
  else
    if positive > 0
      meas tran t_out when v(out)=half rise=1 from=$&t_arm to=$&t_to
    else
      meas tran t_out when v(out)=half fall=1 from=$&t_arm to=$&t_to
    end
    if t_out < t_arm
      let wrong = 1
    else
      let delay = t_out - t_arm
      if positive > 0
        if delay > worst_rise
          let worst_rise = delay
        end
      else
        if delay > worst_fall
          let worst_fall = delay
        end
      end
    end
  end

* the flop's capture at the falling edge must agree
  meas tran q_level find v(qout) at=$&t_capture
  if positive > 0
    if q_level < high_level
      let wrong = 1
    end
  else
    if q_level > low_level
      let wrong = 1
    end
  end
  let errors = errors + wrong
  let k = k + 1
end

let decisions = last - first + 1
let common_mode = v(cm)[0]
echo "common_mode = $&common_mode"
echo "decision_errors = $&errors"
if errors = 0
  let rise_ns = worst_rise*1e9
  let fall_ns = worst_fall*1e9
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "$&errors of $&decisions decisions were wrong or missing, so no delay is given"
end
.endc
.end
