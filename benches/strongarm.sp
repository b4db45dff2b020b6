StrongARM decision time behind the real preamp, loaded by the SR latch and the ADC's flop
.param cm=0.4
.include $ROOT/benches/fixture.spice

* supplies: blocks apart, and every driver on its own
Vbias vdd_bias 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vflop vflop 0 {vdd}
Vdrv_clk vdrv_clk 0 {vdd}
Vdrv_amp vdrv_amp 0 {vdd}
Vdrv_pd vdrv_pd 0 {vdd}
Vdrv_ready vdrv_ready 0 {vdd}
Vss vss 0 0

* control through kit buffers: preamp on, SR latch enabled
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Xamp_pd_drv vdrv_amp vss low_src amp_pd logic_driver
Xpd_drv vdrv_pd vss low_src pd logic_driver
Xready_drv vdrv_ready vss high_src ready logic_driver

* 20 MHz latch clock, rising edges at multiples of 50 ns
Vclk_src clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vdrv_clk vss clk_src clk clk_b clock_driver

* 1 mV input, positive for the edges at odd multiples of 50 ns, changing mid-cycle
Vin vin 0 pulse(-1m 1m 25n 0.2n 0.2n 49.8n 100n)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* bench bias, preamp, StrongARM, SR latch and the ADC's flop, as in the core
Xbias vdd_bias vss vbp_held bench_bias
Xpre vdd_amp vss inp inn vbp_held amp_pd eq amp_p amp_n preamp
Xarm vdd_latch vss clk amp_p amp_n arm_p arm_n eq ready strongarm
Xsr vdd_latch vss arm_p arm_n pd ready out srlatch
Xcapture vflop vss clk_b out qout capture

* estimated wire loads between blocks, as in the core
Cw_held vbp_held vss 3f
Cw_amp_p amp_p vss 2f
Cw_amp_n amp_n vss 2f
Cw_arm_p arm_p vss 4f
Cw_arm_n arm_n vss 4f
Cw_clk clk vss 10f

.control
save clk arm_p arm_n qout vdd_latch
tran 5p 350n 0 20p
let half = v(vdd_latch)[0]/2
let high_level = 0.8*v(vdd_latch)[0]
let low_level = 0.2*v(vdd_latch)[0]
let diff = v(arm_p) - v(arm_n)
let spread = abs(diff)

* The regeneration time constant comes from the fastest growth of ln|outp - outn| between 5 % of
* the supply and half of it. A two-point fit would mix in the near-linear common fall before it.
let onset = 0.05*v(vdd_latch)[0]
let level = ln(spread + 1u)
let growth = deriv(level)

* decisions at the edges from 50 ns; the operating point already holds the settled bias
let first = 1
let last = 6
let worst = 0
let worst_tau = 0
let errors = 0
let k = first
while k <= last
  let t_edge = k*50n
  let t_from = t_edge - 2n
  let t_to = t_edge + 20n
  let t_capture = t_edge + 49n
  let positive = k - 2*floor(k/2)
  let wrong = 0

* A failed measure keeps its old value, so each one starts from -1.
  let t_cross = -1
  let t_out = -1
  let t_onset = -1
  let rate = -1
  meas tran t_cross when v(clk)=half rise=1 from=$&t_from to=$&t_to
  if t_cross < 0
    let wrong = 1
  else
    meas tran t_out when spread=half rise=1 from=$&t_cross to=$&t_to
    if t_out < t_cross
      let wrong = 1
    else
      let delay = t_out - t_cross
      if delay > worst
        let worst = delay
      end
      meas tran t_onset when spread=onset rise=1 from=$&t_cross to=$&t_out
      if t_onset > t_cross
        meas tran rate max growth from=$&t_onset to=$&t_out
        if rate > 0
          let tau = 1/rate
          if tau > worst_tau
            let worst_tau = tau
          end
        end
      end
    end

* the sign at the end of the evaluation, then the flop's capture at the falling edge
    let settled = 0
    meas tran settled find diff at=$&t_to
    if positive > 0
      if settled < half
        let wrong = 1
      end
    else
      if settled > -half
        let wrong = 1
      end
    end
  end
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
echo "decision_errors = $&errors"
if errors = 0
  let tdec_ns = worst*1e9
  echo "tdec_ns = $&tdec_ns"
  if worst_tau > 0
    let tau_ps = worst_tau*1e12
    echo "tau_ps = $&tau_ps"
  end
else
  echo "$&errors of $&decisions decisions were wrong or missing, so no decision time is given"
end
.endc
.end
