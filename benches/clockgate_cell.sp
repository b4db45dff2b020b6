Drawn clock gate alone: clk to clk_latch delay with the StrongARM and the sequencer's flops as loads
.param arm_cm=1.1
.include $ROOT/benches/fixture.spice

* supplies: the gate, its loads and every driver apart
Vgate vdd_gate 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vseq vdd_seq 0 {vdd}
Vload vdd_load 0 {vdd}
Vclkdrv vclk 0 {vdd}
Vlogic vlogic 0 {vdd}
Vss vss 0 0

* 20 MHz clock, rising edges at multiples of 50 ns
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Xclk vclk vss clk_src clk clk_b clock_driver

* run state: pd low, latch_en high, sequencer outputs as in a decision burst
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Xpd_drv vlogic vss low_src pd logic_driver
Xen_drv vlogic vss high_src latch_en logic_driver
Xready_drv vlogic vss high_src seq_ready logic_driver
Xbias_drv vlogic vss low_src seq_bias_pd logic_driver
Xamp_drv vlogic vss low_src seq_amp_pd logic_driver
Xhold_drv vlogic vss low_src seq_hold logic_driver

Xgate vdd_gate vss clk pd latch_en seq_ready seq_bias_pd seq_amp_pd seq_hold
+ clk_seq clk_latch ready bias_pd amp_pd hold clockgate

* latch clock: the drawn StrongARM and the core's wire
* Its inputs sit at 1.1 V, inside the 0.84 to 1.28 V that the drawn preamp's followers give over the
* corners. The delay moved by under 1 ps between 0.85 and 1.3 V at ss_cold.
Varm_in arm_in 0 {arm_cm}
Xarm vdd_latch vss clk_latch arm_in arm_in arm_p arm_n eq ready strongarm
Cw_latch clk_latch vss 10f

* sequencer clock: ten flops holding zero, as many as the sequencer has, and 10 fF of wire to it
Xff0 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q0 sky130_fd_sc_hd__dfrtp_1
Xff1 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q1 sky130_fd_sc_hd__dfrtp_1
Xff2 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q2 sky130_fd_sc_hd__dfrtp_1
Xff3 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q3 sky130_fd_sc_hd__dfrtp_1
Xff4 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q4 sky130_fd_sc_hd__dfrtp_1
Xff5 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q5 sky130_fd_sc_hd__dfrtp_1
Xff6 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q6 sky130_fd_sc_hd__dfrtp_1
Xff7 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q7 sky130_fd_sc_hd__dfrtp_1
Xff8 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q8 sky130_fd_sc_hd__dfrtp_1
Xff9 clk_seq vss vdd_seq vss vss vdd_seq vdd_seq q9 sky130_fd_sc_hd__dfrtp_1
Cw_seq clk_seq vss 10f

* buffered control outputs, one gate input each, and the core's wire on ready
Xready_load ready vss vss vdd_load vdd_load ready_b sky130_fd_sc_hd__inv_1
Xbias_load bias_pd vss vss vdd_load vdd_load bias_pd_b sky130_fd_sc_hd__inv_1
Xamp_load amp_pd vss vss vdd_load vdd_load amp_pd_b sky130_fd_sc_hd__inv_1
Xhold_load hold vss vss vdd_load vdd_load hold_b sky130_fd_sc_hd__inv_1
Cw_ready ready vss 15f

.control
save clk clk_latch clk_seq vdd_gate
tran 2p 200n 0 20p
let half = v(vdd_gate)[0]/2

* edges from 50 ns, once the latch gate has taken latch_en
let first = 1
let last = 3
let worst_rise = 0
let worst_fall = 0
let missing = 0
let k = first
while k <= last
  let t_rise = k*50n
  let t_fall = t_rise + 25n
  let t_end = t_rise + 50n

* A failed measure keeps its old value, so each one starts from -1.
  let clk_up = -1
  let latch_up = -1
  let clk_down = -1
  let latch_down = -1
  meas tran clk_up when v(clk)=half rise=1 from=$&t_rise to=$&t_fall
  meas tran latch_up when v(clk_latch)=half rise=1 from=$&t_rise to=$&t_fall
  meas tran clk_down when v(clk)=half fall=1 from=$&t_fall to=$&t_end
  meas tran latch_down when v(clk_latch)=half fall=1 from=$&t_fall to=$&t_end
  if clk_up < 0 or latch_up < clk_up or clk_down < 0 or latch_down < clk_down
    let missing = missing + 1
  else
    let rise = latch_up - clk_up
    let fall = latch_down - clk_down
    if rise > worst_rise
      let worst_rise = rise
    end
    if fall > worst_fall
      let worst_fall = fall
    end
  end
  let k = k + 1
end

let edges = last - first + 1
echo "missing_cycles = $&missing"
if missing = 0
  let rise_ns = worst_rise*1e9
  let fall_ns = worst_fall*1e9
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "$&missing of $&edges clock cycles did not reach clk_latch, so no delay is given"
end
.endc
.end
