Decision time of the core from the clock edge to out, 1 mV alternating in sign
.param cm=0.4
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

* 1 mV input, positive for the edges at odd multiples of 50 ns, changing mid-cycle
Vin vin 0 pulse(-1m 1m 25n 0.2n 0.2n 49.8n 100n)
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* core and the ADC's flop, clocked on the falling edge
Xcore vdd_bias vdd_amp vdd_latch vdd_logic 0 inp inn clk pd latch_en
+ seq_ready seq_bias_pd seq_amp_pd seq_hold clk_seq ready out core
Xcapture vflop 0 clk_b out qout capture

* KLU in place of the default sparse solver: the same equations, solved faster (Simulator
* tolerance record). It is kept out of the noise benches, where it breaks .noise.
.option klu

.control
save clk out qout vin vdrv
tran 0.1n 1.0u 0 0.5n
let half = v(vdrv)[0]/2
let high_level = 0.8*v(vdrv)[0]
let low_level = 0.2*v(vdrv)[0]

* decisions at the edges from 0.5 us, once the bias has settled from its cold start (about 0.3 us):
* in a scratch run at ss_cold, -40 C, cm 0.2 on 5d30ac9 with local changes (this deck from edge 6),
* edges 6 to 19 decided within 5 ps of edges 20 to 36. Ten edges, five of each sign: they repeat to a few ps.
let first = 10
let last = 19
let worst = 0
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
  meas tran t_cross when v(clk)=half rise=1 from=$&t_from to=$&t_to
  if t_cross < 0
    let wrong = 1
  else
    if positive > 0
      meas tran t_out when v(out)=half rise=1 from=$&t_cross to=$&t_to
    else
      meas tran t_out when v(out)=half fall=1 from=$&t_cross to=$&t_to
    end
    if t_out < t_cross
      let wrong = 1
    else
      let delay = t_out - t_cross
      if delay > worst
        let worst = delay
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
echo "decision_errors = $&errors"
if errors = 0
  let tdec_ns = worst*1e9
  echo "tdec_ns = $&tdec_ns"
else
  echo "$&errors of $&decisions decisions were wrong or missing, so no decision time is given"
end
.endc
.end
