// Wake-up sequencer of the duty-cycled comparator.
// On release from power-down it runs at once from the held bias if held_ok is set (warm wake),
// keeping the hold switch open for N_REC cycles, or else closes the switch and waits N_COLD cycles.
// The cycle counter is a shift register with nonlinear feedback that locks at all ones, which
// needs no adder; its seed is chosen so that it locks after N_COLD rising edges.
module sequencer #(
    parameter int N_REC  = 4,
    parameter int N_COLD = 12
) (
    input  logic clk_seq,
    input  logic pd,
    input  logic rst_n,
    output logic ready,
    output logic latch_en,
    output logic hold_q,
    output logic bias_pd,
    output logic amp_pd
);

    localparam int WIDTH = $clog2(N_COLD + 1);
    localparam int PERIOD = 2 ** WIDTH - 1;

    typedef logic [WIDTH-1:0] state_t;

    // Counter sequence
    // XNOR taps of a maximal-length register, whose sequence holds every state but all ones
    function automatic int tap();
        case (WIDTH)
            3:       return 1;
            4:       return 2;
            5:       return 2;
            6:       return 4;
            7:       return 5;
            default: return 0;
        endcase
    endfunction

    function automatic state_t shift(state_t s, bit lock);
        logic feedback;
        feedback = ~(s[WIDTH-1] ^ s[tap()]) | (lock & (&s[WIDTH-2:0]));
        return {s[WIDTH-2:0], feedback};
    endfunction

    // State N_COLD - 1 steps ahead of 0111...1, whose successor is the lock state
    function automatic state_t seed();
        state_t s = '0;
        int     steps = 0;
        while (s != {1'b0, {(WIDTH - 1) {1'b1}}}) begin
            s = shift(s, 1'b0);
            steps++;
        end
        steps = ((steps - (N_COLD - 1)) % PERIOD + PERIOD) % PERIOD;
        s = '0;
        repeat (steps) s = shift(s, 1'b0);
        return s;
    endfunction

    function automatic state_t state_at(int edges);
        state_t s = seed();
        repeat (edges) s = shift(s, 1'b1);
        return s;
    endfunction

    // Fewest bits that tell state_at(edges) from every earlier state, or from every other one
    // of the run when `all` is set. A flop that holds itself once set needs no more.
    function automatic state_t decode_mask(int edges, bit all);
        for (int ones = 0; ones <= WIDTH; ones++)
            for (int mask = 0; mask < 2 ** WIDTH; mask++) begin
                bit unique_match = ($countones(mask) == ones);
                for (int other = 0; other <= N_COLD && unique_match; other++)
                    if ((other < edges || (all && other != edges))
                        && ((state_at(other) ^ state_at(edges)) & state_t'(mask)) == '0)
                        unique_match = 0;
                if (unique_match) return state_t'(mask);
            end
        return '1;
    endfunction

    localparam state_t SEED = seed();
    localparam state_t AT_REC = state_at(N_REC);
    localparam state_t AT_AMP = state_at(N_COLD - 4);
    localparam state_t MASK_REC = decode_mask(N_REC, 1'b1);
    localparam state_t MASK_AMP = decode_mask(N_COLD - 4, 1'b0);

    if (WIDTH < 3 || WIDTH > 7 || N_REC < 1 || N_REC >= N_COLD || N_COLD < 4) begin : gen_check
        $error("sequencer: need 1 <= N_REC < N_COLD and 4 <= N_COLD <= 127");
    end

    logic   awake;
    logic   counting;
    state_t count;
    logic   at_rec;
    logic   at_amp;
    logic   closed;
    logic   amp_on;
    logic   held_ok;

    // Every flop that a runt of clk_seq at a pd edge can reach is reset by pd, except held_ok.
    assign awake   = rst_n & ~pd;
    assign bias_pd = ~awake;

    // Counter start
    // The counter leaves reset at a falling edge, half a cycle clear of its own clock, because a
    // release that races a rising edge could otherwise leave it in a state off its sequence.
    // Its D is awake rather than a constant to save a tie cell.
    always_ff @(negedge clk_seq or negedge awake)
        if (!awake)
            counting <= 1'b0;
        else
            counting <= awake;

    // Rising edges since counting began, locking at all ones after N_COLD
    always_ff @(posedge clk_seq or negedge counting)
        if (!counting)
            count <= SEED;
        else
            count <= shift(count, 1'b1);

    assign at_rec = ((count ^ AT_REC) & MASK_REC) == '0;
    assign at_amp = ((count ^ AT_AMP) & MASK_AMP) == '0;

    // Falling-edge flops
    // ready samples the release itself, so a warm wake raises it at the first falling edge.
    // The compares are sampled half a cycle after the counter moved.
    always_ff @(negedge clk_seq or negedge awake)
        if (!awake) begin
            ready  <= 1'b0;
            closed <= 1'b0;
            amp_on <= 1'b0;
        end else begin
            ready  <= ready | held_ok | (&count);
            closed <= closed | at_rec;
            amp_on <= amp_on | at_amp;
        end

    // Held-bias flag
    // It moves only on a rising edge with ready already high, so at a pd edge, where the runt
    // clock can reach it, its input equals its output. Once the switch has closed, the counter
    // leaves the reconnection state at the next rising edge, so held_ok is set a cycle later.
    always_ff @(posedge clk_seq or negedge rst_n)
        if (!rst_n)
            held_ok <= 1'b0;
        else if (ready)
            held_ok <= closed & ~at_rec;

    // Outputs
    // Each function below sees one input change at a time while pd is low, so none can glitch.
    // The clockgate opens the hold switch from pd directly.
    assign latch_en = ready;
    assign hold_q   = ~rst_n | (~closed & (held_ok | ready));
    assign amp_pd   = ~(ready | amp_on | (held_ok & awake));

endmodule
