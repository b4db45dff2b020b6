`timescale 1ns / 1ps

// Reset test: from reset, every output of the sequencer and of the model is 0 or 1 at every check
module reset_test;

    localparam real PERIOD = 50.0;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic rst_n = 1'b1;
    real  inp = 0.402;
    real  inn = 0.398;
    bit   checking = 1'b0;
    int   checks = 0;
    int   failures = 0;

    logic ready, latch_en, hold_q, bias_pd, amp_pd;
    logic model_out, model_ready;

    sequencer dut (
        .clk_seq (clk & ~pd),
        .pd      (pd),
        .rst_n   (rst_n),
        .ready   (ready),
        .latch_en(latch_en),
        .hold_q  (hold_q),
        .bias_pd (bias_pd),
        .amp_pd  (amp_pd)
    );

    comparator_model model (
        .inp  (inp),
        .inn  (inn),
        .clk  (clk),
        .pd   (pd),
        .rst_n(rst_n),
        .out  (model_out),
        .ready(model_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Input sign follows the clock count
    always @(negedge clk) begin
        inp = -inp + 0.8;
        inn = -inn + 0.8;
    end

    // Checks a quarter period either side of every clock edge, and at every pd and rst_n edge
    task automatic check(string where);
        logic [6:0] outputs;
        outputs = {ready, latch_en, hold_q, bias_pd, amp_pd, model_out, model_ready};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("FAIL %0.1f ns, %s: ready %b latch_en %b hold_q %b bias_pd %b amp_pd %b, model out %b ready %b",
                     $realtime, where, ready, latch_en, hold_q, bias_pd, amp_pd, model_out, model_ready);
        end
    endtask

    always @(clk) if (checking) begin
        #(PERIOD / 4) check("quarter period after a clock edge");
    end

    always @(pd or rst_n) if (checking) begin
        #0.1 check("after a pd or rst_n edge");
    end

    task automatic wake(int cycles, real offset);
        @(posedge clk) #(offset) pd = 1'b0;
        repeat (cycles) @(posedge clk);
        #(offset) pd = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        // Reset, held with pd high
        // Both are asserted after time zero, because the flops of the RTL act on the edge of their
        // asynchronous reset and miss a level that is already low when the simulation starts.
        #1 rst_n = 1'b0;
        pd = 1'b1;
        #0.1 checking = 1'b1;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // Cold start, warm wake, short burst, wake after it
        wake(20, 7.0);
        wake(10, 32.0);
        wake(2, 12.0);
        wake(16, 27.5);

        // Reset pulsed in sleep, and reset while awake
        #3 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        wake(18, 2.5);
        @(posedge clk) #4 pd = 1'b0;
        repeat (6) @(posedge clk);
        #11 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #9 rst_n = 1'b1;
        repeat (16) @(posedge clk);
        #1 pd = 1'b1;
        repeat (3) @(posedge clk);

        $display("reset test: %0d checks, %0d with an unknown output", checks, failures);
        $display("reset_test_failures = %0d", failures);
        $finish;
    end

endmodule
