* Wake-up sequencer: the RTL, built by Verilator, in XSPICE co-simulation
.subckt sequencer vdd vss clk_seq pd rst_n ready latch_en hold_q bias_pd amp_pd

* inputs, sliced at half the supply
Ain [%vd(clk_seq vss) %vd(pd vss) %vd(rst_n vss)] [d_clk_seq d_pd d_rst_n] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL
* The 300 ps output delay stands for the flops' clock-to-output time.
Alogic [d_clk_seq d_pd d_rst_n] [d_ready d_latch_en d_hold_n d_bias_n d_amp_n] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/sequencer.so" delay=300p

* outputs, 100 ps edges
* hold_q, bias_pd and amp_pd come out of the model inverted, so they start high.
Aout [d_ready d_latch_en] [%vd(ready vss) %vd(latch_en vss)] seq_out
Aout_n [d_hold_n d_bias_n d_amp_n] [%vd(hold_q vss) %vd(bias_pd vss) %vd(amp_pd vss)] seq_out_n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model seq_out_n dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sequencer
