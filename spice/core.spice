* Analog core of the duty-cycled comparator: blocks and the kit cells of the clock and control path
* Each block group has its own supply pin so that a bench can read its current; the macro ties them.
.subckt core vdd_bias vdd_amp vdd_latch vdd_logic vss inp inn clk pd latch_en
+ seq_ready seq_bias_pd seq_amp_pd seq_hold clk_seq ready out

* clock and control
Xgate vdd_logic vss clk pd latch_en seq_ready seq_bias_pd seq_amp_pd seq_hold
+ clk_seq clk_latch ready bias_pd amp_pd hold clockgate

* bias and hold
Xbias vdd_bias vss bias_pd vbp_gen bias
Xhold vdd_bias vss vbp_gen vbp_held hold hold

* signal path
Xpre vdd_amp vss inp inn vbp_held amp_pd eq amp_p amp_n preamp
Xarm vdd_latch vss clk_latch amp_p amp_n arm_p arm_n eq strongarm
Xsr vdd_latch vss arm_p arm_n pd ready out srlatch

* estimated wire loads between blocks
Cw_held vbp_held vss 15f
Cw_amp_p amp_p vss 4f
Cw_amp_n amp_n vss 4f
Cw_arm_p arm_p vss 3f
Cw_arm_n arm_n vss 3f
Cw_eq eq vss 4f
Cw_latch clk_latch vss 8f
Cw_ready ready vss 6f
.ends core
