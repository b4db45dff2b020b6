Drawn hold block alone: held-node step as the switch opens, and its droop over the next 5 us
.param cm=0.4
.include $ROOT/benches/fixture.spice

* supplies: the block and its load, the logic drivers apart
Vsup sup 0 {vdd}
Vdrv vdrv 0 {vdd}

* The generator's output stage stands in for the generator: its diode-connected tail unit on
* 5 uA. bias_pd cuts the current and clamps vbp_gen to vdd half a nanosecond after the switch
* opens, as the sequencer's flop follows pd in the macro.
.param topen=300n tlag=0.5n tedge=200p
Xunit vbp_gen vbp_gen sup sup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iunit vbp_gen 0 pwl(0 5u {topen+tlag} 5u {topen+tlag+tedge} 0)
Xclamp vbp_gen pd_b sup sup sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Vpd_b pd_b_src 0 pwl(0 {vdd} {topen+tlag} {vdd} {topen+tlag+tedge} 0)
Xpd_b_drv vdrv 0 pd_b_src pd_b logic_driver

* hold through a kit buffer
Vhold hold_src 0 pwl(0 0 {topen} 0 {topen+tedge} {vdd})
Xhold_drv vdrv 0 hold_src hold logic_driver

* device under test
Xdut sup 0 vbp_gen vbp_held hold hold

* The drawn preamp runs on the held bias, loaded by the StrongARM in precharge, with the wire
* between the blocks from the core.
Cw_held vbp_held 0 3f
Vlow low_src 0 0
Xamp_pd_drv vdrv 0 low_src amp_pd logic_driver
Vcm cm 0 {cm}
Vin vin 0 0
Xsrc vin cm inp inn input_source
Xpre sup 0 inp inn vbp_held amp_pd eq amp_p amp_n preamp
Xarm sup 0 0 amp_p amp_n arm_p arm_n eq sup strongarm
Cw_amp_p amp_p 0 2f
Cw_amp_n amp_n 0 2f

.control
save v(vbp_held) v(vbp_gen) v(hold) v(sup)
tran 0.5n 5.6u 0 5n

* isolation at the pin, held node before it, 200 ns after it and 5 us later
let half = v(sup)[0]/2
meas tran t_open when v(hold)=$&half rise=1
let t_before = t_open - 2n
let t_settled = t_open + 200n
let t_droop = t_settled + 5u
meas tran v_before find v(vbp_held) at=$&t_before
meas tran v_settled find v(vbp_held) at=$&t_settled
meas tran v_droop find v(vbp_held) at=$&t_droop
meas tran v_gen find v(vbp_gen) at=$&t_settled

* The step is the largest excursion from the level before isolation within 200 ns, which covers
* the switch's own charge and the clamp moving vbp_gen behind it.
let window = (time ge t_open) and (time le t_settled)
let step_mv = vecmax(abs(v(vbp_held) - v_before)*window)/1m
let settled_step_mv = (v_settled - v_before)/1m
let droop_mv = abs(v_droop - v_settled)/1m
let held_v = v_before
echo "held_v = $&held_v"
echo "gen_clamped_v = $&v_gen"
echo "settled_step_mv = $&settled_step_mv"
echo "step_mv = $&step_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
