Bias generator alone: current of one tail unit and start time after a power-down release
.include $ROOT/benches/fixture.spice

.param trel=0.5u tedge=200p

* supplies
Vbias vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* bias_pd through a kit buffer, released at trel
Vpd_src pd_src 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
Xpd_drv vdrv 0 pd_src bias_pd logic_driver

Xbias vdd 0 bias_pd vbp_gen bias

* hold block as a fixture: its 1 pF kit MIM from vdd, with the switch taken as closed
Xchold vbp_gen vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cw_held vbp_gen 0 5f

* preamp gate load: six tail units, the bleed unit and two half units make eight units
Xunit1 tail vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunit2 tail vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunit3 tail vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunit4 tail vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunit5 tail vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunit6 tail vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xunit7 tail vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail tail 0 1.2

* the measured unit, its drain held at 0.9 V
Xunit8 drain vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdrain drain 0 0.9

.control
save i(vdrain) v(bias_pd) v(vdd)
tran 1n 5u 0 5n

let half = v(vdd)[0]/2
meas tran trelease when v(bias_pd)=$&half fall=LAST
meas tran ifinal avg i(vdrain) from=4.5u to=5u
let unit_ua = ifinal/1u

* start time: release to the last sample outside 5% of the settled current
let outside = abs(i(vdrain) - ifinal) gt 0.05*ifinal
let start_us = (vecmax(time*outside) - trelease)/1u

if unit_ua > 0.5
  echo "unit_ua = $&unit_ua"
  echo "start_us = $&start_us"
else
  echo "no start-up: unit current $&unit_ua uA"
end
.endc
.end
