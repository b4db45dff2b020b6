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
Xarm vdd_latch vss clk_latch amp_p amp_n arm_p arm_n eq ready strongarm
Xsr vdd_latch vss arm_p arm_n pd ready out srlatch

* wire loads between blocks
* The top cell's extracted wiring on each net less the leaves' own, rounded up to whole fF
* (wire loads record). The held node's is kept as small as drawn, because more would flatter
* its step and droop.
Cw_clk clk vss 9f
Cw_pd pd vss 15f
Cw_latch_en latch_en vss 2f
Cw_seq_ready seq_ready vss 2f
Cw_seq_bias_pd seq_bias_pd vss 2f
Cw_seq_amp_pd seq_amp_pd vss 3f
Cw_seq_hold seq_hold vss 3f
Cw_clk_seq clk_seq vss 4f
Cw_clk_latch clk_latch vss 10f
Cw_ready ready vss 15f
Cw_bias_pd bias_pd vss 3f
Cw_amp_pd amp_pd vss 22f
Cw_hold hold vss 6f
Cw_vbp_gen vbp_gen vss 2f
Cw_vbp_held vbp_held vss 3f
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_eq eq vss 5f
Cw_amp_p amp_p vss 2f
Cw_amp_n amp_n vss 2f
Cw_arm_p arm_p vss 4f
Cw_arm_n arm_n vss 4f
Cw_out out vss 2f
.ends core
