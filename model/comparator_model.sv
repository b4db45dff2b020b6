`timescale 1ns / 1ps

// Real-number model of the duty-cycled comparator macro.
// The wake-up sequencing is the sequencer RTL itself, clocked as in the clock gate. The analog
// core is reduced to its equations: a fixed input offset, a Gaussian noise sample each decision,
// and a decision time of t0 + tau * ln(v0 / |v|) after each enabled rising edge of the latch clock.
// A decision that is not reached before the latch clock falls is lost, and out holds.
// The model has no memory of the last input. The preamp's equaliser starts every input from zero
// difference, and the model bench prints how much later a 1 mV decision comes right after 100 or
// 400 mV of the other sign than after 1 mV (memory_ps, within 1.1 ps at every corner), so that
// is left out.
module comparator_model (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    output logic out,
    output logic ready
);

    // Parameters, read from +comparator_params=FILE at time zero
    real t0_ns;
    real tau_ns;
    real v0_mv;
    real offset_sigma_mv;
    real noise_mv;
    longint unsigned seed;

    real offset_mv;
    longint unsigned random_state;
    real latch_reset_ns;

    // Sequencer and clock gate
    logic clk_seq;
    logic latch_en;
    logic latch_en_held;
    logic clk_latch;

    assign clk_seq = clk & ~pd;

    // The bias, hold switch and preamp are not modelled, so their controls are left open.
    /* verilator lint_off PINCONNECTEMPTY */
    sequencer wakeup (
        .clk_seq (clk_seq),
        .pd      (pd),
        .rst_n   (rst_n),
        .ready   (ready),
        .latch_en(latch_en),
        .hold_q  (),
        .bias_pd (),
        .amp_pd  ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // Integrated clock gate: the enable is taken while clk_seq is low
    always_latch
        if (!clk_seq) latch_en_held = latch_en;

    assign clk_latch = clk_seq & latch_en_held;

    // Parameter file
    task automatic read_parameters();
        string path;
        string line;
        string key;
        real   value;
        int    file;
        bit    found[6];

        if (!$value$plusargs("comparator_params=%s", path))
            $fatal(1, "comparator_model: no +comparator_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "comparator_model: cannot read parameter file %s", path);

        while ($fgets(line, file) > 0) begin
            key = "";
            if ($sscanf(line, "%s = %f", key, value) != 2) begin
                if (key == "" || key.substr(0, 0) == "#") continue;
                $fatal(1, "comparator_model: %s: cannot parse line: %s", path, line);
            end
            if (key == "t0_ns") begin
                t0_ns = value;
                found[0] = 1;
            end else if (key == "tau_ns") begin
                tau_ns = value;
                found[1] = 1;
            end else if (key == "v0_mv") begin
                v0_mv = value;
                found[2] = 1;
            end else if (key == "offset_sigma_mv") begin
                offset_sigma_mv = value;
                found[3] = 1;
            end else if (key == "noise_mv") begin
                noise_mv = value;
                found[4] = 1;
            end else if (key == "seed") begin
                seed = longint'(value);
                found[5] = 1;
            end
        end
        $fclose(file);

        if (!found[0]) $fatal(1, "comparator_model: %s has no t0_ns", path);
        if (!found[1]) $fatal(1, "comparator_model: %s has no tau_ns", path);
        if (!found[2]) $fatal(1, "comparator_model: %s has no v0_mv", path);
        if (!found[3]) $fatal(1, "comparator_model: %s has no offset_sigma_mv", path);
        if (!found[4]) $fatal(1, "comparator_model: %s has no noise_mv", path);
        if (!found[5]) $fatal(1, "comparator_model: %s has no seed", path);
        if (v0_mv <= 0.0)
            $fatal(1, "comparator_model: %s: v0_mv must be positive", path);
    endtask

    // Random numbers
    // A generator of our own (splitmix64), so that a seed gives the same draws in every simulator.
    function automatic real uniform();
        longint unsigned z;
        random_state += 64'h9E37_79B9_7F4A_7C15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real u1 = uniform();
        real u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    initial begin
        out = 1'b0;
        latch_reset_ns = 0.0;
        read_parameters();
        random_state = seed;
        offset_mv = offset_sigma_mv * gaussian();
    end

    // Decisions
    always @(posedge clk_latch) begin
        real input_mv;
        real noise_sample_mv;
        real v_mv;
        real decision_ns;

        input_mv = 1000.0 * (inp - inn);
        noise_sample_mv = noise_mv * gaussian();
        v_mv = input_mv + offset_mv + noise_sample_mv;

        if (v_mv != 0.0) begin
            decision_ns = t0_ns + tau_ns * $ln(v0_mv / (v_mv < 0.0 ? -v_mv : v_mv));
            // Inputs far above v0 would give a negative delay, so it stops at zero.
            if (decision_ns < 0.0) decision_ns = 0.0;
            fork
                resolve($realtime, decision_ns, v_mv > 0.0);
            join_none
        end
    end

    // The StrongARM resets when its clock falls, which loses a decision still pending.
    always @(negedge clk_latch) latch_reset_ns <= $realtime;

    task automatic resolve(real edge_ns, real decision_ns, logic decision);
        /* verilator lint_off ZERODLY */
        #(decision_ns);
        /* verilator lint_on ZERODLY */
        if (latch_reset_ns < edge_ns && ready && !pd) out = decision;
    endtask

endmodule
