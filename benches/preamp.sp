Preamplifier gain, hysteresis, settling and headroom from the real bias
.param cm=0.4
.include $ROOT/benches/fixture.spice

* supplies
Vbias vdd_bias 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* control through kit buffers
Vbias_pd_src bias_pd_src 0 0
Vhold_src hold_src 0 0
Vclk_src clk_src 0 0
Vamp_pd_src amp_pd_src 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)
Xbias_pd_drv vdrv vss bias_pd_src bias_pd logic_driver
Xhold_drv vdrv vss hold_src hold logic_driver
Xclk_drv vdrv vss clk_src clk logic_driver
Xamp_pd_drv vdrv vss amp_pd_src amp_pd logic_driver

* input: 2 mV for settling, then a slow sweep down, up and down again
Vcm cm 0 {cm}
Vin vin 0 pwl(0 2m 3.5u 2m 4.5u -10m 8.5u 10m 12.5u -10m)
Xsrc vin cm inp inn input_source

* device under test, loaded by the StrongARM in precharge
Xbias vdd_bias vss bias_pd vbp_gen bias
Xhold vdd_bias vss vbp_gen vbp_held hold hold
Xpre vdd_amp vss inp inn vbp_held amp_pd amp_p amp_n preamp
Xarm vdd_latch vss clk amp_p amp_n arm_p arm_n strongarm
Cw_amp_p amp_p vss 4f
Cw_amp_n amp_n vss 4f

.save v(vdd_amp) v(vin) v(amp_p) v(amp_n) v(amp_pd) i(vamp) v(xpre.common) v(xpre.tail) v(xpre.load_p)

.control
tran 2n 12.6u 0 5n
let vout = v(amp_p) - v(amp_n)
let half = v(vdd_amp)[0]/2

* settling from amp_pd, to 10 % of the 2 mV response
meas tran t_release when v(amp_pd)=half fall=1
meas tran out_final find vout at=3.45u
let err = abs(vout - out_final)
let tolerance = 0.1*abs(out_final)
meas tran t_settled when err=tolerance cross=last from=3u to=3.45u
let settle_ns = (t_settled - t_release)*1e9
echo "settle_ns = $&settle_ns"

* small-signal gain on the rising sweep, +-1 mV
meas tran out_low find vout at=6.3u
meas tran out_high find vout at=6.7u
let gain = (out_high - out_low)/2m
echo "gain = $&gain"

* trip points of the rising and falling sweeps
meas tran t_up when vout=0 rise=1 from=4.5u to=8.5u
meas tran t_down when vout=0 fall=1 from=8.5u to=12.5u
meas tran trip_up find v(vin) at=t_up
meas tran trip_down find v(vin) at=t_down
let hysteresis_mv = (trip_up - trip_down)*1e3
echo "hysteresis_mv = $&hysteresis_mv"

* headroom at the crossing of the rising sweep, as voltages across the pair and the tail
* Device probes are left out, because the extracted preamp renumbers its devices.
meas tran vsd_pair find v(xpre.common) at=t_up
meas tran vd_pair find v(xpre.load_p) at=t_up
meas tran vtail find v(xpre.tail) at=t_up
meas tran v_out find v(amp_p) at=t_up
let pair_vsd = vsd_pair - vd_pair
let tail_vsd = v(vdd_amp)[0] - vtail
echo "pair_vsd = $&pair_vsd"
echo "tail_vsd = $&tail_vsd"
echo "load_cm = $&vd_pair"
echo "output_cm = $&v_out"

* supply current of the preamp, settled
meas tran i_amp avg i(vamp) from=3.2u to=3.45u
let preamp_ua = -i_amp*1e6
echo "preamp_ua = $&preamp_ua"
.endc
.end
