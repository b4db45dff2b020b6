`timescale 1ns / 1ps

// Decision time of the comparator model at one input size, alternating in sign
module decision_bench;

    localparam real PERIOD_NS = 50.0;
    localparam real COMMON_MODE = 0.4;

    real  inp;
    real  inn;
    logic clk;
    logic pd;
    logic rst_n;
    logic out;
    logic ready;

    real input_mv;
    int  decisions;
    real out_moved_ns;

    comparator_model comparator (.*);

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge out or negedge out) out_moved_ns <= $realtime;

    initial begin
        int  sign;
        real edge_ns;

        if (!$value$plusargs("input_mv=%f", input_mv))
            $fatal(1, "decision_bench: no +input_mv=SIZE given");
        if (!$value$plusargs("decisions=%d", decisions)) decisions = 4;
        inp = COMMON_MODE;
        inn = COMMON_MODE;
        pd = 1'b0;
        out_moved_ns = -1.0;

        // cold start
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        for (int cycle = 0; cycle < 40 && !ready; cycle++) @(negedge clk);
        if (!ready) $fatal(1, "decision_bench: ready did not rise within 40 cycles of the release");

        // The input moves at the falling edge, and the model's out changes only when the
        // decision lands, so the last move before the next falling edge is the decision.
        for (int count = 0; count < decisions; count++) begin
            sign = (count % 2 == 0) ? 1 : -1;
            inp = COMMON_MODE + sign * input_mv * 0.5e-3;
            inn = COMMON_MODE - sign * input_mv * 0.5e-3;
            @(posedge clk);
            edge_ns = $realtime;
            @(negedge clk);
            if (out_moved_ns > edge_ns && out == (sign > 0))
                $display("decision %0d %.6f", sign, out_moved_ns - edge_ns);
            else
                $display("decision %0d missing", sign);
        end
        $finish;
    end

endmodule
