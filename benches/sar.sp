Three 10-bit SAR conversions on the core, residues of an ideal DAC moving in at each falling edge
.param cm=0.4
.include $ROOT/spice/core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/residues.spice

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

* residues of an ideal SAR whose earlier decisions were right
* The ADC's DAC lies outside the macro, so the bench assumes an ideal one of 1 V differential full
* scale. Two conversions sit 1 mV from the 255/256 and 767/768 transitions, so a residue of 249 mV
* is followed by one of 1 mV and the other sign; the third sits 1.2 mV below the 511/512 transition.
Xsequence vin sar_input
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* core and the ADC's flop, clocked on the falling edge
Xcore vdd_bias vdd_amp vdd_latch vdd_logic 0 inp inn clk pd latch_en
+ seq_ready seq_bias_pd seq_amp_pd seq_hold clk_seq ready out core
Xcapture vflop 0 clk_b out qout capture

.option klu

.control
save clk out qout vin vdrv xcore.arm_p xcore.arm_n xcore.xpre.load_p xcore.xpre.load_n
tran 0.1n 2.0u 0 0.5n
let half = v(vdrv)[0]/2
let high_level = 0.8*v(vdrv)[0]
let low_level = 0.2*v(vdrv)[0]

* edges 10 to 39, three conversions back to back, from 0.5 us once the bias has settled
let first = 10
let last = 39
let errors = 0
let judged = 0
let unjudged = 0
let moves = 0
let worst_time = 0
let worst_margin = 0
let k = first
while k <= last
  let t_edge = k*50n
  let t_from = t_edge - 2n
  let t_to = t_edge + 20n
  let t_before = t_edge - 1n
  let t_settled = t_edge + 24n
  let t_capture = t_edge + 49n

* A failed measure keeps its old value, so each one starts from -1 and is tested.
  let level = -1
  meas tran level find v(vin) at=$&t_edge
  if level < -0.5
    echo "edge $&k: no input level"
    quit 1
  end

* residues under 1 mV are not judged
  let micro = floor(abs(level)*1e6 + 0.5)
  if micro < 1000
    let unjudged = unjudged + 1
  else
    let judged = judged + 1
    let wrong = 0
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

* preamp load nodes at the edge, and the StrongARM before the falling edge
    let load_p = -1
    let load_n = -1
    let arm_p = -1
    let arm_n = -1
    meas tran load_p find v(xcore.xpre.load_p) at=$&t_cross
    meas tran load_n find v(xcore.xpre.load_n) at=$&t_cross
    meas tran arm_p find v(xcore.arm_p) at=$&t_settled
    meas tran arm_n find v(xcore.arm_n) at=$&t_settled
    let lowest = load_p
    if load_n < lowest
      let lowest = load_n
    end
    if arm_p < lowest
      let lowest = arm_p
    end
    if arm_n < lowest
      let lowest = arm_n
    end
    if lowest < -0.5
      echo "edge $&k: no level at the load nodes or the StrongARM"
      quit 1
    end

* the amplified residue at the edge, signed so that a right one is positive
    let margin = sign*(load_p - load_n)*1e3
    echo "edge $&k: residue $&level V, $&margin mV at the load nodes"
    if judged = 1
      let worst_margin = margin
    end
    if margin < worst_margin
      let worst_margin = margin
    end

* the StrongARM resolved, with the output on the residue's side low
    if sign > 0
      if arm_n > low_level
        let wrong = 1
      end
      if arm_p < high_level
        let wrong = 1
      end
    else
      if arm_p > low_level
        let wrong = 1
      end
      if arm_n < high_level
        let wrong = 1
      end
    end

* out moves where it held the other decision
    let out_before = -1
    meas tran out_before find v(out) at=$&t_before
    if out_before < -0.5
      echo "edge $&k: no level at out"
      quit 1
    end
    if sign*(out_before - half) < 0
      let t_out = -1
      if sign > 0
        meas tran t_out when v(out)=half rise=1 from=$&t_cross to=$&t_settled
      else
        meas tran t_out when v(out)=half fall=1 from=$&t_cross to=$&t_settled
      end
      if t_out < t_cross
        let wrong = 1
      else
        let delay = t_out - t_cross
        let moves = moves + 1
        echo "edge $&k: out moved $&delay s after the clock"
        if delay > worst_time
          let worst_time = delay
        end
      end
    end

* the flop's capture at the falling edge must agree
    let q_level = -1
    meas tran q_level find v(qout) at=$&t_capture
    if q_level < -0.5
      echo "edge $&k: no level at the flop"
      quit 1
    end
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
      echo "edge $&k: decision of $&level V wrong or missing"
    end
    let errors = errors + wrong
  end
  let k = k + 1
end

* the generated file holds 24 judged residues and 6 under 1 mV
if judged = 24
  echo "sar_errors = $&errors"
else
  echo "$&judged judged decisions where 24 were expected"
  quit 1
end
echo "sar_unjudged = $&unjudged"
if judged > 0
  echo "sar_margin_mv = $&worst_margin"
end
if errors > 0
  echo "$&errors of $&judged decisions were wrong or missing, so no decision time is given"
else
  if moves > 0
    let sar_time_ns = worst_time*1e9
    echo "sar_time_ns = $&sar_time_ns"
  end
end
.endc
.end
