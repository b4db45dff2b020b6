* Duty-cycled comparator macro: analog core and wake-up sequencer
* The sequencer subcircuit is either the co-simulated RTL or its netlist of kit cells; the bench includes one.
.subckt comparator vdd vss inp inn clk pd rst_n out ready
Xcore vdd vdd vdd vdd vss inp inn clk pd latch_en seq_ready seq_bias_pd seq_amp_pd seq_hold
+ clk_seq ready out core
Xseq vdd vss clk_seq pd rst_n seq_ready latch_en seq_hold seq_bias_pd seq_amp_pd sequencer
.ends comparator
