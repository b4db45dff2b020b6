`timescale 1ns / 1ps

// Self-checking testbench of the comparator model and its sequencer.
// The bench keeps its own account of the wake-up sequencing: a wake is warm when the wake before
// it reconnected the bias, and ready rises at the first falling edge after a warm release or
// N_COLD cycles after a cold one. Every decision is checked just before the falling edge, where
// the ADC samples it, and out must never move while ready is low.
module model_bench;

    localparam real PERIOD = 50.0;
    localparam int N_REC = 4;
    localparam int N_COLD = 12;
    localparam real INPUT_MV = 40.0;
    localparam int SHOWN = 40;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic rst_n = 1'b1;
    real  inp = 0.4;
    real  inn = 0.4;
    logic out, ready;

    comparator_model model (
        .inp  (inp),
        .inn  (inn),
        .clk  (clk),
        .pd   (pd),
        .rst_n(rst_n),
        .out  (out),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Expected state
    bit  held_ok = 1'b0;       // the last wake reconnected the bias
    bit  awake = 1'b0;         // pd low and rst_n high
    bit  warm = 1'b0;          // the running wake started warm
    real ready_from = 0.0;     // ready is expected high from this time while awake
    real first_fall = 0.0;     // first falling edge of clk after the release
    int  wake_count = 0;

    int checks = 0;
    int decisions = 0;
    int failures = 0;

    function automatic void fail(string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.1f ns, wake %0d (%s): %s", $realtime, wake_count,
                     warm ? "warm" : "cold", message);
    endfunction

    function automatic bit ready_expected();
        return awake && $realtime > ready_from;
    endfunction

    // clk falls at every whole period
    function automatic real next_fall(real after);
        return ($floor(after / PERIOD) + 1.0) * PERIOD;
    endfunction

    // Stimulus
    // No pd, rst_n or input change falls on a clock edge, which keeps the order of events the
    // same in any simulator.
    task automatic start_wake(real offset);
        @(posedge clk) #(offset);
        pd = 1'b0;
        awake = rst_n;
        warm = held_ok;
        wake_count++;
        first_fall = next_fall($realtime);
        ready_from = warm ? first_fall : first_fall + N_COLD * PERIOD;
    endtask

    // Sleep at an offset after the given count of rising edges from first_fall
    task automatic sleep_after(int count, real offset);
        #(first_fall + (count - 0.5) * PERIOD + offset - $realtime);
        pd = 1'b1;
        awake = 1'b0;

        // held_ok is loaded at each rising edge with ready high, and set once the switch has
        // closed and the counter has left the reconnection state.
        if (warm && count >= 1)
            held_ok = count >= N_REC + 2;
        else if (!warm)
            held_ok = count >= N_COLD + 1;

        #0.5;
        checks++;
        if (ready !== 1'b0) fail("ready did not fall at once with pd");
        #(3 * PERIOD - 0.5);
    endtask

    task automatic wake(real release_offset, int count, real sleep_offset);
        start_wake(release_offset);
        sleep_after(count, sleep_offset);
    endtask

    task automatic reset_pulse();
        #(7.5) rst_n = 1'b0;
        held_ok = 1'b0;
        awake = 1'b0;
        #(10.0) rst_n = 1'b1;
        #(PERIOD);
    endtask

    // Inputs: a fixed pattern of signs, set 2.5 ns after each falling edge
    logic [15:0] pattern = 16'hACE1;
    always @(negedge clk) begin
        #2.5;
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        inp = 0.4 + (pattern[0] ? 0.5 : -0.5) * INPUT_MV * 1e-3;
        inn = 0.4 - (pattern[0] ? 0.5 : -0.5) * INPUT_MV * 1e-3;
    end

    // ready, 1 ns either side of every falling edge
    initial forever begin
        @(negedge clk);
        #1.0 check_ready("after a falling edge");
        #(PERIOD - 2.0) check_ready("before a falling edge");
    end

    task automatic check_ready(string where);
        checks++;
        if (ready !== ready_expected())
            fail($sformatf("ready %b %s, expected %b", ready, where, ready_expected()));
    endtask

    // Decisions: a latch clock edge wherever ready was high before the rising edge, checked 1 ns
    // before the falling edge as the ADC's flop samples it
    initial forever begin
        bit  expected;
        bit  enabled;
        int  wake_at_edge;
        @(posedge clk);
        enabled = awake && !pd && ready_from < $realtime;
        expected = inp > inn;
        wake_at_edge = wake_count;
        #(PERIOD / 2 - 1.0);
        if (enabled && awake && wake_count == wake_at_edge) begin
            decisions++;
            checks++;
            if (out !== expected || ready !== 1'b1)
                fail($sformatf("decision %b with ready %b, expected %b", out, ready, expected));
        end
    end

    // out never moves while ready is low; its initial value at time zero is no move
    always @(out) if ($realtime > 0.0) begin
        checks++;
        if (ready !== 1'b1) fail($sformatf("out moved to %b while ready was %b", out, ready));
    end

    initial begin
        // Reset, asserted after time zero so that the flops see its edge
        #(12.5) rst_n = 1'b0;
        pd = 1'b1;
        #(20.0) rst_n = 1'b1;
        #(PERIOD);

        // Cold start, then a warm wake
        wake(7.5, N_COLD + 8, 12.5);
        wake(32.5, 16, 12.5);

        // Bursts of every length around N_REC, each followed by a wake that shows whether the
        // bias was reconnected, then a long one to reconnect it again
        for (int count = 0; count <= N_REC + 3; count++) begin
            wake(12.5, count, 37.5);
            wake(12.5, N_COLD + 4, 7.5);
        end

        // rst_n pulsed in sleep: the next wake is cold
        reset_pulse();
        wake(17.5, N_COLD + 4, 12.5);
        wake(17.5, 8, 12.5);

        // pd rising at every 5 ns step of a clock period, then a warm wake
        for (real offset = 2.5; offset < PERIOD; offset += 5.0) begin
            wake(12.5, 8, offset);
        end
        wake(12.5, 8, 12.5);

        // Releases at every 5 ns step, warm and cold
        for (real offset = 2.5; offset < PERIOD; offset += 5.0) begin
            wake(offset, 8, 12.5);
        end
        for (real offset = 2.5; offset < PERIOD; offset += 5.0) begin
            reset_pulse();
            wake(offset, N_COLD + 4, 12.5);
        end

        // pd on the N_REC edge, just after it and just before it, of a warm wake
        wake(12.5, N_REC, 0.5);
        wake(12.5, N_COLD + 4, 12.5);
        wake(12.5, N_REC - 1, PERIOD - 0.5);
        wake(12.5, N_COLD + 4, 12.5);
        wake(12.5, 8, 12.5);

        $display("logic bench: %0d wakes, %0d decisions, %0d checks, %0d failed", wake_count,
                 decisions, checks, failures);
        $display("model_bench_failures = %0d", failures);
        $finish;
    end

endmodule
