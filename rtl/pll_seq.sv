// After reset the sequencer waits for the bias, presets the filter to mid-rail, runs the band
// search and then releases the PFD and the divider on one reference edge. A wake that does
// not lock within the acquire timer searches, a search that does not lock is tried once more,
// and a retry that does not lock either sets cal_fail and goes on acquiring. A valid band lets
// a wake skip the search, and a divide or band write, a loss of lock or a preset clears it.
module pll_seq #(
    parameter int unsigned BIAS_CYCLES    = 50,
    parameter int unsigned PRESET_CYCLES  = 25,
    parameter int unsigned CLAMP_CYCLES   = 10,
    // The model's slowest acquisition, from the release to its lock flag, is 116 cycles
    // (ss_hot, N = 15), and the cold-lock limit leaves 187 after the longest search. We take
    // 256, 2.2 times the model's worst and above what the limit leaves, so the timer never
    // cuts off a start that could still meet the specification.
    parameter int unsigned ACQUIRE_CYCLES = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic standby,
    input  logic retune,
    input  logic override,
    input  logic search_done,
    input  logic locked,
    input  logic lost,

    output logic search_start,
    output logic search_abort,
    output logic search_load,
    output logic searching,
    output logic stby,
    output logic pfd_en,
    output logic preset,
    output logic div_rst,
    output logic cal_fail
);

    typedef enum logic [2:0] {BIAS, PRESET, SEARCH, RELEASE, RUN, SLEEP, WAKE} state_t;

    state_t     state, state_next;
    logic [8:0] timer;
    logic       timer_clear;
    logic       band_valid;
    logic       bias_done;
    logic       woken;
    logic       retried;
    logic       expired;
    logic       retry;
    logic       give_up;

    // Acquire timer run out with no lock, in RUN only. A loss or a retune on the same edge
    // starts afresh instead.
    assign expired = state == RUN && !locked && !lost && !retune
                     && timer == 9'(ACQUIRE_CYCLES - 1);
    assign retry   = expired && !woken && !retried;
    assign give_up = expired && !woken && retried;

    // Next state
    always_comb begin
        state_next   = state;
        timer_clear  = 1'b0;
        search_start = 1'b0;
        search_load  = 1'b0;

        if (standby && state != SLEEP) begin
            state_next  = SLEEP;
            timer_clear = 1'b1;
        end else begin
            case (state)
                BIAS: if (timer == 9'(BIAS_CYCLES - 1)) begin
                    state_next  = PRESET;
                    timer_clear = 1'b1;
                end

                PRESET: if (retune) begin
                    timer_clear = 1'b1;
                end else if (timer == 9'(PRESET_CYCLES - 1)) begin
                    timer_clear = 1'b1;
                    if (override) begin
                        state_next  = RELEASE;
                        search_load = 1'b1;
                    end else begin
                        state_next   = SEARCH;
                        search_start = 1'b1;
                    end
                end

                SEARCH: if (retune) begin
                    state_next  = PRESET;
                    timer_clear = 1'b1;
                end else if (search_done) begin
                    state_next = RELEASE;
                end

                RELEASE: begin
                    timer_clear = 1'b1;
                    if (retune) state_next = PRESET;
                    else state_next = RUN;
                end

                // After cal_fail the timer stops at its end and acquire goes on.
                RUN: if (retune || lost || (expired && !give_up)) begin
                    state_next  = PRESET;
                    timer_clear = 1'b1;
                end

                // A standby inside the bias wait starts the wait again.
                SLEEP: if (!standby) begin
                    if (bias_done) state_next = WAKE;
                    else state_next = BIAS;
                    timer_clear = 1'b1;
                end

                WAKE: if (timer == 9'(CLAMP_CYCLES - 1)) begin
                    if (band_valid && !retune) state_next = RUN;
                    else state_next = PRESET;
                    timer_clear = 1'b1;
                end

                default: begin
                    state_next  = BIAS;
                    timer_clear = 1'b1;
                end
            endcase
        end
    end

    assign search_abort = state_next != SEARCH;

    // State and timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
        end else begin
            state <= state_next;
            if (timer_clear) timer <= '0;
            else if (timer != 9'(ACQUIRE_CYCLES)) timer <= timer + 9'd1;
        end
    end

    // Band validity, bias wait done, the kind of release and its retry
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_valid <= 1'b0;
            bias_done  <= 1'b0;
            woken      <= 1'b0;
            retried    <= 1'b0;
            cal_fail   <= 1'b0;
        end else begin
            if (retune || lost || state_next == PRESET)
                band_valid <= 1'b0;
            else if ((state == SEARCH && search_done) || search_load)
                band_valid <= 1'b1;

            if (state == BIAS && state_next == PRESET) bias_done <= 1'b1;

            if (state == WAKE && state_next == RUN) woken <= 1'b1;
            else if (state == RELEASE) woken <= 1'b0;

            if (state != PRESET && state_next == PRESET) retried <= retry;
            else if (retune) retried <= 1'b0;

            if (retune || locked) cal_fail <= 1'b0;
            else if (give_up) cal_fail <= 1'b1;
        end
    end

    // Registered outputs, so no decode glitch reaches the analog blocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching <= 1'b0;
            stby      <= 1'b0;
            pfd_en    <= 1'b0;
            preset    <= 1'b0;
            div_rst   <= 1'b1;
        end else begin
            searching <= state_next == SEARCH;
            stby      <= state_next == SLEEP;
            pfd_en    <= state_next == RUN;
            preset    <= state_next == PRESET || state_next == SEARCH;
            div_rst   <= state_next != RUN;
        end
    end

endmodule
