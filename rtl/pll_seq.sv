// After reset the sequencer waits for the bias, presets the filter to mid-rail, runs the band
// search and then releases the PFD and the divider on one reference edge. A wake that does
// not lock within the acquire timer searches. A search that does not lock is retried once on
// the next code the divided count points to, and when the retry fails too cal_fail rises and
// acquisition goes back to the search's code with no timer. A valid band lets a wake skip the
// search, and a divide or band write, a loss of lock or a preset clears it.
module pll_seq #(
    parameter int unsigned BIAS_CYCLES    = 50,
    parameter int unsigned PRESET_CYCLES  = 25,
    parameter int unsigned CLAMP_CYCLES   = 10,
    // The model bench's slowest acquisition, from the release to its lock flag, is 121 cycles
    // (acquire_cycles at ss_hot, commit 5038a42), and the cold-lock limit leaves 186 after the
    // longest search. We take 256, 2.1 times the model's worst and above what the limit
    // leaves, so the timer never cuts off a start that could still meet the specification.
    parameter int unsigned ACQUIRE_CYCLES = 256,
    parameter int unsigned COUNT_WIDTH    = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic standby,
    input  logic retune,
    input  logic override,
    input  logic search_done,
    input  logic locked,
    input  logic locking,
    input  logic lost,
    input  logic [2:0] band,
    input  logic [2:0] override_band,
    input  logic [COUNT_WIDTH-1:0] divided_count,

    output logic search_start,
    output logic search_abort,
    output logic search_load,
    output logic [2:0] load_band,
    output logic searching,
    output logic stby,
    output logic pfd_en,
    output logic preset,
    output logic div_rst,
    output logic cal_fail
);

    typedef enum logic [2:0] {BIAS, PRESET, SEARCH, RELEASE, RUN, SLEEP, WAKE} state_t;

    // The expiry reads the count as it stood two edges before, so a loop on frequency counts
    // 253, or 254 when its divided edge leads the reference. One count is 0.4%.
    localparam logic [COUNT_WIDTH-1:0] COUNT_LOW  = COUNT_WIDTH'(ACQUIRE_CYCLES - 3);
    localparam logic [COUNT_WIDTH-1:0] COUNT_HIGH = COUNT_WIDTH'(ACQUIRE_CYCLES - 2);

    state_t     state, state_next;
    logic [8:0] timer;
    logic       timer_clear;
    logic       band_valid;
    logic       bias_done;
    logic       woken;
    logic       retried;
    logic       returned;
    logic       expired;
    logic       retry;
    logic       give_up;
    logic [2:0] first_band;
    logic [2:0] retry_band;
    logic [2:0] next_band;

    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] window_count;
    logic                   running_fast;
    logic                   running_slow;

    // Acquire timer run out with no lock, in RUN only. A lock flagged on the same edge is in
    // time. A loss or a retune on the same edge starts afresh instead. The acquire that
    // follows cal_fail has no timer.
    assign expired = state == RUN && !locked && !locking && !lost && !retune && !returned
                     && timer == 9'(ACQUIRE_CYCLES - 1);
    assign retry   = expired && !woken && !retried;
    assign give_up = expired && !woken && retried;

    // Retry code, one step against the error and never past an end code
    assign window_count = divided_count - window_start;
    assign running_fast = window_count > COUNT_HIGH;
    assign running_slow = window_count < COUNT_LOW;

    always_comb begin
        next_band = band;
        if (running_fast && band != 3'd7) next_band = band + 3'd1;
        else if (running_slow && band != 3'd0) next_band = band - 3'd1;
    end

    always_comb begin
        if (override) load_band = override_band;
        else if (returned) load_band = first_band;
        else load_band = retry_band;
    end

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
                    if (override || retried || returned) begin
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

                RUN: if (retune || lost || expired) begin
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

    // Band validity, bias wait done, the kind of release, its retry and their codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_valid   <= 1'b0;
            bias_done    <= 1'b0;
            woken        <= 1'b0;
            retried      <= 1'b0;
            returned     <= 1'b0;
            retry_band   <= '0;
            first_band   <= '0;
            window_start <= '0;
            cal_fail     <= 1'b0;
        end else begin
            if (retune || lost || state_next == PRESET)
                band_valid <= 1'b0;
            else if ((state == SEARCH && search_done) || search_load)
                band_valid <= 1'b1;

            if (state == BIAS && state_next == PRESET) bias_done <= 1'b1;

            if (state == WAKE && state_next == RUN) woken <= 1'b1;
            else if (state == RELEASE) woken <= 1'b0;

            if (state != PRESET && state_next == PRESET) begin
                retried  <= retry;
                returned <= give_up;
            end else if (retune) begin
                retried  <= 1'b0;
                returned <= 1'b0;
            end else if (state == WAKE && state_next == RUN) begin
                returned <= 1'b0;
            end

            if (retry) retry_band <= next_band;
            if (state == RELEASE && !retried && !returned) first_band <= band;
            if (state == RELEASE) window_start <= divided_count;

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
