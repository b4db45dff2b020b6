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
Xpre vdd_amp vss inp inn vbp_held amp_pd eq amp_p amp_n preamp
Xarm vdd_latch vss clk amp_p amp_n arm_p arm_n eq vdd_latch strongarm
Cw_amp_p amp_p vss 2f
Cw_amp_n amp_n vss 2f

.include $ROOT/benches/preamp_measure.spice
.end
