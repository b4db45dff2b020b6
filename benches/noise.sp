Input-referred noise of the preamplifier and StrongARM, an estimate from .noise
.param cm=0.4
.include $ROOT/benches/fixture.spice

* This is an estimate. ngspice has no periodic noise analysis, so the preamp is run in .noise with the
* latch in precharge as its load, and the latch's own noise comes from a second .noise of a copy held
* at the start of evaluation, weighted by its integration window and referred back through the preamp gain.

* supplies
Vbias vdd_bias 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vcopy vdd_copy 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* control through kit buffers
Vbias_pd_src bias_pd_src 0 0
Vhold_src hold_src 0 0
Vamp_pd_src amp_pd_src 0 0
Vclk_src clk_src 0 pwl(0 0 100n 0 100.2n {vdd})
Xbias_pd_drv vdrv vss bias_pd_src bias_pd logic_driver
Xhold_drv vdrv vss hold_src hold logic_driver
Xamp_pd_drv vdrv vss amp_pd_src amp_pd logic_driver
Xclk_drv vdrv vss clk_src clk logic_driver

* input through 2 kOhm a side
* The source resistors are noiseless (noisy=0), because their noise belongs to the source and is
* not the comparator's.
Vcm cm 0 {cm}
Vin vin 0 dc 0 ac 1
Ep sp cm vin 0 0.5
En sn cm vin 0 -0.5
Rp sp inp 2k noisy=0
Rn sn inn 2k noisy=0

* preamp loaded by the StrongARM, which is clocked only in the transient
Xbias vdd_bias vss bias_pd vbp_gen bias
Xhold vdd_bias vss vbp_gen vbp_held hold hold
Xpre vdd_amp vss inp inn vbp_held amp_pd eq amp_p amp_n preamp
Xarm vdd_latch vss clk amp_p amp_n arm_p arm_n eq vdd_latch strongarm
Cw_amp_p amp_p vss 2f
Cw_amp_n amp_n vss 2f

* latch copy at the start of evaluation: clock high, outputs held at the supply
* Its inputs sit at the preamp's output common mode and take a differential test source of their own.
Vcopy_clk copy_clk 0 {vdd}
Ecopy_cm copy_cm 0 value={(v(amp_p)+v(amp_n))/2}
Vcopy_in copy_in 0 dc 0 ac 1
Ecopy_p copy_inp copy_cm copy_in 0 0.5
Ecopy_n copy_inn copy_cm copy_in 0 -0.5
Xcopy vdd_copy vss copy_clk copy_inp copy_inn vdd_copy vdd_copy copy_eq vdd_copy strongarm

.control
op
let ipre = -i(vamp)
set preamp_current = "$&ipre"

* preamp: output noise over its bandwidth over the low-frequency gain
ac lin 1 1k 1k
let gain = mag(v(amp_p)-v(amp_n))
set preamp_gain = "$&gain"
noise v(amp_p,amp_n) vin dec 20 1k 10G
setplot noise2
let noise_pre_mv = onoise_total*1e3/$preamp_gain
set preamp_noise = "$&noise_pre_mv"

* latch copy: input-referred density
noise v(xcopy.xn,xcopy.xp) vcopy_in dec 20 1k 10G
setplot noise3
let latch_freq = frequency
let latch_density = inoise_spectrum^2

* integration window: clock at 50 % to the inner nodes 0.5 V down (about the NMOS threshold)
tran 5p 110n 95n
let half = v(vdd_latch)[0]/2
let inner = (v(xarm.xp)+v(xarm.xn))/2
let inner_end = v(vdd_latch)[0] - 0.5
meas tran t_clock when v(clk)=half rise=1
meas tran t_inner when inner=inner_end fall=1
let window = t_inner - t_clock
set latch_window = "$&window"

* a window T weights the density by sinc^2(pi f T)
setplot noise3
let x = pi*latch_freq*$latch_window
let weight = (sin(x)/x)^2
let integrand = latch_density*weight
let points = length(integrand)
let total = 0
let k = 1
while k < points
  let total = total + 0.5*(integrand[k]+integrand[k-1])*(latch_freq[k]-latch_freq[k-1])
  let k = k + 1
end
let gain = $preamp_gain
let ipre = $preamp_current
let window_ps = $latch_window*1e12
let noise_pre_mv = $preamp_noise
let noise_latch_mv = sqrt(total)*1e3
let noise_latch_in_mv = noise_latch_mv/gain
let noise_mv = sqrt(noise_pre_mv^2 + noise_latch_in_mv^2)

if ipre > 20u
  echo "gain = $&gain"
  echo "window_ps = $&window_ps"
  echo "noise_pre_mv = $&noise_pre_mv"
  echo "noise_latch_mv = $&noise_latch_mv"
  echo "noise_latch_in_mv = $&noise_latch_in_mv"
  echo "noise_mv = $&noise_mv"
else
  echo "the preamp draws $&ipre A at its operating point, too little to trust the noise figures"
end
.endc
.end
