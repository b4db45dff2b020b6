* Preamplifier measurements shared by the preamp benches: settling, gain, hysteresis, headroom, current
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
