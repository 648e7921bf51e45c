// After reset the sequencer waits for the bias, presets the filter to mid-rail, runs the band
// search and then releases the PFD and the divider on one reference edge. A valid band lets a
// wake from standby skip the search. A divide or band write, a loss of lock, or a standby that
// interrupts the search clears the band and sends the loop back through preset and search.
module pll_seq #(
    parameter int unsigned BIAS_CYCLES   = 50,
    parameter int unsigned PRESET_CYCLES = 25,
    parameter int unsigned CLAMP_CYCLES  = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic standby,
    input  logic retune,
    input  logic override,
    input  logic search_done,
    input  logic lost,

    output logic search_start,
    output logic search_abort,
    output logic search_load,
    output logic searching,
    output logic stby,
    output logic pfd_en,
    output logic preset,
    output logic div_rst
);

    typedef enum logic [2:0] {BIAS, PRESET, SEARCH, RELEASE, RUN, SLEEP, WAKE} state_t;

    state_t     state, state_next;
    logic [5:0] timer;
    logic       timer_clear;
    logic       band_valid;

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
                BIAS: if (timer == 6'(BIAS_CYCLES - 1)) begin
                    state_next  = PRESET;
                    timer_clear = 1'b1;
                end

                PRESET: if (retune) begin
                    timer_clear = 1'b1;
                end else if (timer == 6'(PRESET_CYCLES - 1)) begin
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

                RELEASE: if (retune) begin
                    state_next  = PRESET;
                    timer_clear = 1'b1;
                end else begin
                    state_next = RUN;
                end

                RUN: if (retune || lost) begin
                    state_next  = PRESET;
                    timer_clear = 1'b1;
                end

                SLEEP: if (!standby) begin
                    state_next  = WAKE;
                    timer_clear = 1'b1;
                end

                WAKE: if (timer == 6'(CLAMP_CYCLES - 1)) begin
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

    // State, timer and band validity
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= BIAS;
            timer      <= '0;
            band_valid <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_clear ? 6'd0 : timer + 6'd1;

            if (retune || state_next == PRESET)
                band_valid <= 1'b0;
            else if ((state == SEARCH && search_done) || search_load)
                band_valid <= 1'b1;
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
