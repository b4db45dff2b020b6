// Sequencer with one input and one output vector, for d_cosim
module sequencer_cosim (
    input  logic [2:0] in_vec,   // clk_seq, pd, rst_n
    output logic [4:0] out_vec   // ready, latch_en, hold_q, bias_pd, amp_pd
);

    // d_cosim holds every output at zero until the model first runs, so the outputs that reset
    // high are carried inverted and the bridges invert them back.
    logic hold_q, bias_pd, amp_pd;

    assign out_vec[2:0] = ~{hold_q, bias_pd, amp_pd};

    sequencer core (
        .clk_seq (in_vec[2]),
        .pd      (in_vec[1]),
        .rst_n   (in_vec[0]),
        .ready   (out_vec[4]),
        .latch_en(out_vec[3]),
        .hold_q  (hold_q),
        .bias_pd (bias_pd),
        .amp_pd  (amp_pd)
    );

endmodule
