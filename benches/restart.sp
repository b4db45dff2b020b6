* Warm restart of the bias generator behind an open hold switch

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

.subckt driver vdrv in out
Xbuf in 0 0 vdrv vdrv out sky130_fd_sc_hd__buf_2
Cw_out out 0 5f
.ends driver

* run, then 5 us of power-down with the switch open, then release with the switch still open
.param tsleep=1u trel=6u tedge=200p
Vsup sup 0 {vdd}
Vsup_tail sup_tail 0 {vdd}
Vdrv drv 0 {vdd}
Vin_pd in_pd 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
Vin_hold in_hold 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {vdd})
Xdrv_pd drv in_pd bias_pd driver
Xdrv_hold drv in_hold hold driver
Xbias sup 0 bias_pd vbp_gen bias
Xhold sup 0 vbp_gen vbp_held hold hold
Xtail sup_tail vbp_held tail tail_load
Vtail tail 0 1.2

.control
save v(xbias.ns) v(vbp_gen) v(bias_pd) v(sup) i(vsup)
tran 0.5n 7.5u 0 5n

* branch current read across the resistor, settled into 1%; vbp_gen into 1 mV
let half = vecmax(v(sup))/2
meas tran trelease when v(bias_pd)=$&half fall=LAST
meas tran vns_final avg v(xbias.ns) from=7.2u to=7.5u
meas tran vgen_final avg v(vbp_gen) from=7.2u to=7.5u
let outside = abs(v(xbias.ns) - vns_final) gt 0.01*vns_final
let restart_ns = (vecmax(time*outside) - trelease)/1n
let outside_gen = abs(v(vbp_gen) - vgen_final) gt 1m
let restart_vbp_ns = (vecmax(time*outside_gen) - trelease)/1n
let restart_cycles = ceil(restart_ns/50)

* supply current of bias and hold, running and in power-down
meas tran iactive avg i(vsup) from=0.5u to=1u
meas tran ipowerdown avg i(vsup) from=5u to=5.9u
let active_ua = -iactive/1u
let powerdown_na = -ipowerdown/1n
echo "active_ua = $&active_ua"
echo "powerdown_na = $&powerdown_na"

if vns_final > 10m
  echo "restart_ns = $&restart_ns"
  echo "restart_cycles = $&restart_cycles"
  echo "restart_vbp_ns = $&restart_vbp_ns"
else
  echo "no restart: final resistor voltage $&vns_final V"
end
.endc
.end
