Overdrive recovery of the core: 1 mV decisions right after 400 mV, 100 mV, 0 V and 50 uV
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

* input sequences, each level moving in at the falling edge before its rising edge
Xsequence vin recovery_input
Vcm cm 0 {cm}
Xin vin cm inp inn input_source

* core and the ADC's flop, clocked on the falling edge
Xcore vdd_bias vdd_amp vdd_latch vdd_logic 0 inp inn clk pd latch_en
+ seq_ready seq_bias_pd seq_amp_pd seq_hold clk_seq ready out core
Xcapture vflop 0 clk_b out qout capture

.option klu

.control
save clk out qout vin vdrv xcore.arm_p xcore.arm_n xcore.xpre.load_p xcore.xpre.load_n
tran 0.1n 2.3u 0 0.5n
let half = v(vdrv)[0]/2
let high_level = 0.8*v(vdrv)[0]
let low_level = 0.2*v(vdrv)[0]
let negative_half = -half
let arm_diff = v(xcore.arm_p) - v(xcore.arm_n)

* edges 10 to 45, as laid out in the generated input file, from 0.5 us once the bias has settled
let first = 10
let last = 45
let errors = 0
let judged = 0
let recovering = 0
let worst_time = 0
let worst_margin = 0
let margins = 0
let readings = 0
let worst_residue = 0
let previous_micro = 0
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
  let micro = floor(abs(level)*1e6 + 0.5)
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
  let load_mv = (load_p - load_n)*1e3

* residue with 0 V in after a decided, so equalised, cycle
  if micro = 0
    if previous_micro >= 1000
      echo "edge $&k: eq residue $&load_mv mV"
      if abs(load_mv) > abs(worst_residue)
        let worst_residue = load_mv
      end
      let readings = readings + 1
    end
  end

* A 0 V or 50 uV decision is not judged. We print how the StrongARM left it at the falling edge,
* because an undecided cycle leaves the equaliser open. At 0 V both outputs can fall through half
* the supply together before one wins, so the time is that of the last crossing of their difference.
  if micro < 1000
    let state = 0
    if arm_n < low_level
      if arm_p > high_level
        let state = 1
      end
    end
    if arm_p < low_level
      if arm_n > high_level
        let state = -1
      end
    end
    if state = 0
      echo "edge $&k: $&level V not judged, undecided at the falling edge"
    else
      let t_resolve = -1
      if state > 0
        meas tran t_resolve when arm_diff=half rise=last from=$&t_cross to=$&t_settled
      else
        meas tran t_resolve when arm_diff=negative_half fall=last from=$&t_cross to=$&t_settled
      end
      if t_resolve < t_cross
        echo "edge $&k: $&level V not judged, decided with the sign $&state, no crossing of half the supply found"
      else
        let resolve = t_resolve - t_cross
        echo "edge $&k: $&level V not judged, decided with the sign $&state $&resolve s after the clock"
      end
    end
  end

* decisions of 1 mV and more are judged
  if micro >= 1000
    let judged = judged + 1
    let wrong = 0

* the StrongARM resolved, with the output on the input's side low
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

* the amplified input of a 1 mV decision at its edge, signed so that a right one is positive
    if micro < 2000
      let margin = sign*load_mv
      echo "edge $&k: 1 mV decision after $&previous_micro uV, $&margin mV at the load nodes"
      if margins = 0
        let worst_margin = margin
      end
      if margin < worst_margin
        let worst_margin = margin
      end
      let margins = margins + 1
    end

* out moves where it held the other decision, and its delay counts for the 1 mV decisions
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
        if micro < 2000
          let delay = t_out - t_cross
          let recovering = recovering + 1
          echo "edge $&k: out moved $&delay s after the clock"
          if delay > worst_time
            let worst_time = delay
          end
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
  let previous_micro = micro
  let k = k + 1
end

* the generated file holds 28 judged decisions and 4 equalised cycles with 0 V in
if judged = 28
  if readings = 4
    echo "recovery_errors = $&errors"
  else
    echo "$&readings equalised cycles with 0 V in where 4 were expected"
    quit 1
  end
else
  echo "$&judged judged decisions where 28 were expected"
  quit 1
end
if margins > 0
  echo "recovery_margin_mv = $&worst_margin"
end
if errors > 0
  echo "$&errors of $&judged decisions were wrong or missing, so no recovery time is given"
else
  if recovering > 0
    let recovery_time_ns = worst_time*1e9
    echo "recovery_time_ns = $&recovery_time_ns"
  else
    echo "no 1 mV decision moved out, so no recovery time is given"
  end
end
if readings > 0
  echo "eq_residue_mv = $&worst_residue"
else
  echo "no equalised cycle with 0 V in was read"
end
.endc
.end
