`timescale 1ns / 1ps

// 10-bit SAR conversion of a slow ramp around the comparator model.
// Each conversion takes 11 cycles of the 20 MHz clock: one to sample, then one decision a bit,
// MSB first, each captured on the falling edge as the ADC's flop does. The converter works in
// bursts and powers the comparator down between them, so the wake-up path of the sequencer is
// exercised throughout. Every conversion is written to +codes=FILE as the input in mV and its code.
module sar_bench;

    localparam int BITS = 10;
    localparam int CODES = 2 ** BITS;
    localparam real PERIOD_NS = 50.0;
    localparam real COMMON_MODE = 0.4;
    localparam real FULL_SCALE_MV = 1000.0;
    localparam real LSB_MV = FULL_SCALE_MV / CODES;
    localparam int STEPS_PER_LSB = 64;
    localparam int MARGIN_LSB = 8;
    localparam int BURST = 16;
    localparam int SLEEP_CYCLES = 40;

    real  inp;
    real  inn;
    logic clk;
    logic pd;
    logic rst_n;
    logic out;
    logic ready;

    comparator_model comparator (.*);

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // Capacitive DAC
    // Binary-weighted array of 512 down to 1 unit and a terminating unit, ideal capacitors. The
    // comparator sees the held input less the DAC voltage, as in a top-plate-sampled array.
    function automatic real dac_mv(int code);
        real weighted = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if (code[bit_index]) weighted += 2.0 ** bit_index;
        return FULL_SCALE_MV * (weighted / CODES - 0.5);
    endfunction

    task automatic drive(real difference_mv);
        inp = COMMON_MODE + 0.5e-3 * difference_mv;
        inn = COMMON_MODE - 0.5e-3 * difference_mv;
    endtask

    // SAR logic
    // Called at a falling edge. The input is sampled there and the last bit is captured at the
    // tenth falling edge after it, so the next sample follows one cycle later.
    task automatic convert(real input_mv, output int code, output bit lost);
        int trial;
        code = 0;
        lost = 0;
        for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            drive(input_mv - dac_mv(trial));
            @(negedge clk);
            if (!ready) lost = 1;
            if (out) code = trial;
        end
        @(negedge clk);
    endtask

    task automatic wake();
        pd = 1'b0;
        for (int cycle = 0; cycle < 40 && !ready; cycle++) @(negedge clk);
        if (!ready) $fatal(1, "sar_bench: ready did not rise within 40 cycles of the release");
    endtask

    initial begin
        string path;
        int    codes_file;
        int    code;
        bit    lost;
        int    conversions;
        int    lost_count;
        real   input_mv;

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "sar_bench: no +codes=FILE given");
        codes_file = $fopen(path, "w");
        if (codes_file == 0) $fatal(1, "sar_bench: cannot write %s", path);
        $fdisplay(codes_file, "# input_mv code, full scale %.1f mV, %0d bits", FULL_SCALE_MV, BITS);

        // cold start
        inp = COMMON_MODE;
        inn = COMMON_MODE;
        pd = 1'b0;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        wake();

        conversions = (CODES + 2 * MARGIN_LSB) * STEPS_PER_LSB;
        lost_count = 0;
        for (int count = 0; count < conversions; count++) begin
            if (count > 0 && count % BURST == 0) begin
                pd = 1'b1;
                repeat (SLEEP_CYCLES) @(negedge clk);
                wake();
            end
            input_mv = -FULL_SCALE_MV / 2 + LSB_MV * (real'(count) / STEPS_PER_LSB - MARGIN_LSB);
            convert(input_mv, code, lost);
            if (lost) lost_count++;
            if (lost) $fdisplay(codes_file, "%.9f %0d lost", input_mv, code);
            else $fdisplay(codes_file, "%.9f %0d", input_mv, code);
        end
        $fclose(codes_file);
        $display("sar_bench: %0d conversions, %0d with ready low during a decision", conversions, lost_count);
        $finish;
    end

endmodule
