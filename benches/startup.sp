* Bias generator start-up: power-down release at 90% of a supply ramp, plain ramp, cold starts, loop gain

* preamp tail: eight mirror units with their drains at 1.2 V, and the held-node wire
.subckt tail_load vdd vbp drain
Xu1 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu2 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu3 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu4 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu5 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu6 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu7 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xu8 drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_held vbp 0 5f
.ends tail_load

* logic driver on its own supply
.subckt driver vdrv in out
Xbuf in 0 0 vdrv vdrv out sky130_fd_sc_hd__buf_2
Cw_out out 0 5f
.ends driver

.param tramp=10u trel=9u tcold=1u tedge=200p

* The tail drains of the ramp cases sit 0.6 V below the supply (1.2 V at 1.8 V), so that
* they never forward-bias into the n-well while the supply is low.

* supply ramp with bias_pd high, released at 90%
Vsup_r sup_r 0 pwl(0 0 {tramp} {vdd})
Vdrv_r drv_r 0 pwl(0 0 {tramp} {vdd})
Vin_r_pd in_r_pd 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
Xdrv_r_pd drv_r in_r_pd pd_r driver
Xdrv_r_hold drv_r 0 hold_r driver
Xbias_r sup_r 0 pd_r gen_r bias
Xhold_r sup_r 0 gen_r held_r hold_r hold
Xtail_r sup_r held_r tail_r tail_load
Btail_r tref_r 0 v=max(v(sup_r) - 0.6, 0)
Vtail_r tail_r tref_r 0

* plain supply ramp, bias_pd low
Vsup_p sup_p 0 pwl(0 0 {tramp} {vdd})
Vdrv_p drv_p 0 pwl(0 0 {tramp} {vdd})
Xdrv_p_pd drv_p 0 pd_p driver
Xdrv_p_hold drv_p 0 hold_p driver
Xbias_p sup_p 0 pd_p gen_p bias
Xhold_p sup_p 0 gen_p held_p hold_p hold
Xtail_p sup_p held_p tail_p tail_load
Btail_p tref_p 0 v=max(v(sup_p) - 0.6, 0)
Vtail_p tail_p tref_p 0

* cold start, held node from vdd and from vss, switch closing at release
Vsup_c sup_c 0 {vdd}
Vdrv_c drv_c 0 {vdd}
Vin_c in_c 0 pwl(0 {vdd} {tcold} {vdd} {tcold+tedge} 0)
Xdrv_hi_pd drv_c in_c pd_hi driver
Xdrv_hi_hold drv_c in_c hold_hi driver
Xbias_hi sup_c 0 pd_hi gen_hi bias
Xhold_hi sup_c 0 gen_hi held_hi hold_hi hold
Xtail_hi sup_c held_hi tail_hi tail_load
Vtail_hi tail_hi 0 1.2
Xdrv_lo_pd drv_c in_c pd_lo driver
Xdrv_lo_hold drv_c in_c hold_lo driver
Xbias_lo sup_c 0 pd_lo gen_lo bias
Xhold_lo sup_c 0 gen_lo held_lo hold_lo hold
Xtail_lo sup_c held_lo tail_lo tail_load
Vtail_lo tail_lo 0 1.2
.ic v(held_hi)={vdd} v(held_lo)=0

* loop gain: test current into vbp_gen, and a replica of the diode unit whose drain follows vbp_gen
Vsup_g sup_g 0 {vdd}
Xdrv_g_pd drv_c 0 pd_g driver
Xdrv_g_hold drv_c 0 hold_g driver
Xbias_g sup_g 0 pd_g gen_g bias
Xhold_g sup_g 0 gen_g held_g hold_g hold
Xtail_g sup_g held_g tail_g tail_load
Vtail_g tail_g 0 1.2
Itest 0 gen_g dc 0 ac 1
Xreplica rep_d held_g sup_g sup_g sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vreplica rep_d rep_s 0
Ereplica rep_s 0 gen_g 0 1

.control
save i(vtail_r) i(vtail_p) i(vtail_hi) i(vtail_lo) i(vreplica) v(sup_p) v(sup_c) v(pd_r) v(pd_hi)

* loop gain from the diode's own conductance: T = 1 - itest / (gm v(gen))
ac lin 1 1 1
let gm_v = -real(i(vreplica))
let loop_gain = 1 - 1/gm_v
echo "loop_gain = $&loop_gain"

tran 5n 14u

* last sample outside the 5% band around the final tail current
let alive = 1
foreach case r p hi lo
  meas tran ifin_$case avg i(vtail_$case) from=13u to=14u
  let ifin = ifin_$case
  let outside = abs(i(vtail_$case) - ifin) gt 0.05*ifin
  let tset_$case = vecmax(time*outside)
  if ifin < 10u
    echo "no start-up in case $case: final tail current $&ifin A"
    let alive = 0
  end
end

* reference times: bias_pd pin release, or 90% of the plain ramp
let full = vecmax(v(sup_c))
let half = full/2
let ninety = 0.9*full
meas tran tref_r when v(pd_r)=$&half fall=LAST
meas tran tref_p when v(sup_p)=$&ninety rise=1
meas tran tref_c when v(pd_hi)=$&half fall=LAST
let start_release_us = (tset_r - tref_r)/1u
let start_ramp_us = (tset_p - tref_p)/1u
let cold_vdd_us = (tset_hi - tref_c)/1u
let cold_vss_us = (tset_lo - tref_c)/1u
if start_ramp_us < 0
  let start_ramp_us = 0
end
let start_us = start_release_us
if start_ramp_us > start_us
  let start_us = start_ramp_us
end
if alive > 0
  echo "start_us = $&start_us"
  echo "start_release_us = $&start_release_us"
  echo "start_ramp_us = $&start_ramp_us"
  echo "cold_vdd_us = $&cold_vdd_us"
  echo "cold_vss_us = $&cold_vss_us"
end
.endc
.end
