* Bias hold: held-node droop over 5 us of power-down and the steps at opening and closing

.subckt tail_load vdd vbp drain
Xu1 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu2 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu3 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu4 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu5 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu6 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu7 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu8 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_held vbp 0 15f
.ends tail_load

.subckt driver vdrv in out
Xbuf in 0 0 vdrv vdrv out sky130_fd_sc_hd__buf_2
Cw_out out 0 5f
.ends driver

* run, open and power down, release behind the open switch, close after 10 cycles
.param topen=1u trel=6.2u tclose=6.7u tedge=200p
Vsup sup 0 {vdd}
Vdrv drv 0 {vdd}
Vin_pd in_pd 0 pwl(0 0 {topen} 0 {topen+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
Vin_hold in_hold 0 pwl(0 0 {topen} 0 {topen+tedge} {vdd} {tclose} {vdd} {tclose+tedge} 0)
Xdrv_pd drv in_pd bias_pd driver
Xdrv_hold drv in_hold hold driver
Xbias sup 0 bias_pd vbp_gen bias
Xhold sup 0 vbp_gen vbp_held hold hold
Xtail sup vbp_held tail tail_load
Vtail tail 0 1.2

.control
save v(vbp_held) v(vbp_gen) v(hold) v(bias_pd) v(sup)
tran 0.5n 7.5u

* event times at the pins
let half = vecmax(v(sup))/2
meas tran topen when v(hold)=$&half rise=1
meas tran trelease when v(bias_pd)=$&half fall=1
meas tran tclose when v(hold)=$&half fall=1

* opening step, then droop over the next 5 us
let tbefore = topen - 2n
meas tran vopen find v(vbp_held) at=$&tbefore
let tafter = topen + 200n
let tdroop = tafter + 5u
meas tran vstart find v(vbp_held) at=$&tafter
meas tran vend find v(vbp_held) at=$&tdroop
let window = (time ge topen) and (time le tafter)
let step_open_mv = vecmax(abs(v(vbp_held) - vopen)*window)/1m
let droop_mv = abs(vend - vstart)/1m

* restart behind the open switch
let tbefore = trelease - 2n
meas tran vrelease find v(vbp_held) at=$&tbefore
let tafter = trelease + 200n
let window = (time ge trelease) and (time le tafter)
let step_release_mv = vecmax(abs(v(vbp_held) - vrelease)*window)/1m

* closing step against the last held value
let tbefore = tclose - 2n
meas tran vclose find v(vbp_held) at=$&tbefore
let tafter = tclose + 200n
let window = (time ge tclose) and (time le tafter)
let step_close_mv = vecmax(abs(v(vbp_held) - vclose)*window)/1m

let step_mv = step_open_mv
if step_release_mv > step_mv
  let step_mv = step_release_mv
end
if step_close_mv > step_mv
  let step_mv = step_close_mv
end
echo "droop_mv = $&droop_mv"
echo "step_mv = $&step_mv"
echo "step_open_mv = $&step_open_mv"
echo "step_release_mv = $&step_release_mv"
echo "step_close_mv = $&step_close_mv"
.endc
.end
