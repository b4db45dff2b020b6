* Clock gate, latch clock and output buffers of the sequencer, in kit cells
.subckt clockgate vdd vss clk pd latch_en seq_ready seq_bias_pd seq_amp_pd seq_hold
+ clk_seq clk_latch ready bias_pd amp_pd hold

* sequencer clock
* clk on A and the inverted pd on B: in power-down B is low and only A toggles (0.4 nA)
Xpd_n pd vss vss vdd vdd pd_n sky130_fd_sc_hd__inv_1
Xclk_and clk pd_n vss vss vdd vdd clk_seq sky130_fd_sc_hd__and2_4
* and2_4 for the ten sequencer flops, the latch gate and wire (about 35 fF). On the schematic with
* wire estimates it gave 0.60 ns to clk_latch at ss, -40 C, 1.7 V against 0.72 with and2_2.
* The drawn row gives 0.72 ns there.

* latch clock
Xlatch_gate clk_seq latch_en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
Xlatch_buf gclk vss vss vdd vdd clk_latch sky130_fd_sc_hd__clkbuf_4
* clkbuf_4 for the StrongARM clock, about 20 fF, within the 0.8 ns clock budget at ss

* sequencer outputs
Xready_buf seq_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
Xbias_buf seq_bias_pd vss vss vdd vdd bias_pd sky130_fd_sc_hd__buf_2
Xamp_buf seq_amp_pd vss vss vdd vdd amp_pd sky130_fd_sc_hd__buf_2
* pd opens the hold switch directly, without waiting for the sequencer flops
Xhold_or pd seq_hold vss vss vdd vdd hold sky130_fd_sc_hd__or2_2
.ends clockgate
