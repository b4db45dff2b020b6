* Bias hold with the preamp as its load: steps at entry, droop, the held bias after a warm wake
.include $ROOT/benches/fixture.spice

* generator, hold switch and the preamp loaded by the StrongARM in precharge, as in the core
* The control pins come through kit buffers, amp_pd and bias_pd half a nanosecond after the
* hold switch opens, as the sequencer's flops follow pd.
.subckt held_path vdrv sup cm in_hold in_pd vbp_held
Xdrv_hold vdrv 0 in_hold hold logic_driver
Xdrv_bias vdrv 0 in_pd bias_pd logic_driver
Xdrv_amp vdrv 0 in_pd amp_pd logic_driver
Xbias sup 0 bias_pd vbp_gen bias
Xhold sup 0 vbp_gen vbp_held hold hold
Xsrc zero cm inp inn input_source
Vzero zero 0 0
Xpre sup 0 inp inn vbp_held amp_pd eq amp_p amp_n preamp
Xarm sup 0 0 amp_p amp_n arm_p arm_n eq sup strongarm
Cw_held vbp_held 0 3f
Cw_amp_p amp_p 0 2f
Cw_amp_n amp_n 0 2f
.ends held_path

* run, enter power-down, 5.3 us of sleep, warm release, switch closed 250 ns later
* A release 1 ns after a falling edge closes the switch about 250 ns later (ready at the next
* falling edge, then four rising edges); one just before a falling edge, about 200 ns later.
.param topen=1u trel=6.3u tclose=6.55u tedge=200p tlag=0.5n
Vsup sup 0 {vdd}
Vdrv vdrv 0 {vdd}
Vin_hold in_hold 0 pwl(0 0 {topen} 0 {topen+tedge} {vdd} {tclose} {vdd} {tclose+tedge} 0)
Vin_pd in_pd 0 pwl(0 0 {topen+tlag} 0 {topen+tlag+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)

* input common mode: held at 0.2 V and 0.6 V, and moved between them during the sleep
Vcm_low cm_low 0 0.2
Vcm_high cm_high 0 0.6
Vcm_up cm_up 0 pwl(0 0.2 3u 0.2 4u 0.6)
Vcm_down cm_down 0 pwl(0 0.6 3u 0.6 4u 0.2)
Xlow vdrv sup cm_low in_hold in_pd held_low held_path
Xhigh vdrv sup cm_high in_hold in_pd held_high held_path
Xup vdrv sup cm_up in_hold in_pd held_up held_path
Xdown vdrv sup cm_down in_hold in_pd held_down held_path

.control
save v(held_low) v(held_high) v(held_up) v(held_down) v(xlow.hold) v(xlow.bias_pd) v(sup)
tran 0.5n 6.8u 0 5n

* event times at the pins
let half = vecmax(v(sup))/2
meas tran t_open when v(xlow.hold)=$&half rise=1
meas tran t_release when v(xlow.bias_pd)=$&half fall=1
meas tran t_close when v(xlow.hold)=$&half fall=1
let t_before = t_open - 2n
let t_settled = t_open + 200n
let t_droop = t_settled + 5u
let t_wake = t_release + 200n
let t_before_close = t_close - 2n
let open_window = (time ge t_open) and (time le t_settled)
let close_window = (time ge t_close) and (time le t_close + 200n)

* per common-mode case: entry step, droop after it, held bias 200 ns after the warm release
* against its value before entry, and the step at closing
let step_open_mv = 0
let droop_mv = 0
let wake_mv = 0
let step_close_mv = 0
foreach case low high up down
  meas tran v_before find v(held_$case) at=$&t_before
  meas tran v_settled find v(held_$case) at=$&t_settled
  meas tran v_droop find v(held_$case) at=$&t_droop
  meas tran v_wake find v(held_$case) at=$&t_wake
  meas tran v_before_close find v(held_$case) at=$&t_before_close
  let open_mv = vecmax(abs(v(held_$case) - v_before)*open_window)/1m
  let case_droop_mv = abs(v_droop - v_settled)/1m
  let case_wake_mv = abs(v_wake - v_before)/1m
  let close_mv = vecmax(abs(v(held_$case) - v_before_close)*close_window)/1m
  echo "step_open_mv_$case = $&open_mv"
  echo "droop_mv_$case = $&case_droop_mv"
  echo "wake_mv_$case = $&case_wake_mv"
  echo "step_close_mv_$case = $&close_mv"
  if open_mv > step_open_mv
    let step_open_mv = open_mv
  end
  if case_droop_mv > droop_mv
    let droop_mv = case_droop_mv
  end
  if case_wake_mv > wake_mv
    let wake_mv = case_wake_mv
  end
  if close_mv > step_close_mv
    let step_close_mv = close_mv
  end
end

* The entry step reverses at release, so what the preamp sees is the held bias after the wake.
let step_mv = wake_mv
if step_close_mv > step_mv
  let step_mv = step_close_mv
end
echo "step_open_mv = $&step_open_mv"
echo "droop_mv = $&droop_mv"
echo "wake_mv = $&wake_mv"
echo "step_close_mv = $&step_close_mv"
echo "step_mv = $&step_mv"
.endc
.end
