// Lock flag from the PFD's lock_ok window and the divided count.
// Locked rises after a run of clean periods. Once locked, a run of bad periods or a
// 64-cycle divided count off by two or more pulses lost and clears the flag. Every counter
// is held clear while pfd_en is low and until lock_ok's first comparison has come through
// the synchroniser, so neither a level seen in reset nor the release period is counted.
module lock_detect #(
    parameter int unsigned LOCK_PERIODS  = 20,
    parameter int unsigned LOSS_PERIODS  = 32,
    parameter int unsigned WINDOW_CYCLES = 64,
    parameter int unsigned COUNT_LIMIT   = 2,
    parameter int unsigned COUNT_WIDTH   = 9
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   pfd_en,
    input  logic                   lock_ok,
    input  logic [COUNT_WIDTH-1:0] divided_count,

    output logic                   locked,
    output logic                   locking,
    output logic                   lost
);

    // The PFD released on an edge first compares on the next one, so the release period
    // holds no comparison. We wait out that period as well as the synchroniser's two flops.
    localparam int unsigned ENABLE_DELAY = 3;

    logic [1:0]              lock_ok_sync;
    logic [ENABLE_DELAY-1:0] enable_delay;
    logic                    enable;
    logic [5:0]              good_periods;
    logic [5:0]              bad_periods;
    logic [6:0]              window_timer;
    logic [COUNT_WIDTH-1:0]  window_start;
    logic [COUNT_WIDTH-1:0]  window_count;
    logic                    count_off;

    assign enable = pfd_en && &enable_delay;

    // Set locked on this edge. The acquire timer reads it, so a lock on the timer's last
    // edge is kept.
    assign locking = enable && !locked && lock_ok_sync[1] && good_periods == 6'(LOCK_PERIODS - 1);

    assign window_count = divided_count - window_start;
    assign count_off    = window_count >= COUNT_WIDTH'(WINDOW_CYCLES + COUNT_LIMIT)
                          || window_count <= COUNT_WIDTH'(WINDOW_CYCLES - COUNT_LIMIT);

    // lock_ok synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_ok_sync <= '0;
            enable_delay <= '0;
        end else begin
            lock_ok_sync <= {lock_ok_sync[0], lock_ok};
            enable_delay <= pfd_en ? {enable_delay[ENABLE_DELAY-2:0], 1'b1} : '0;
        end
    end

    // Runs of clean and bad periods, count window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_periods <= '0;
            bad_periods  <= '0;
            window_timer <= '0;
            window_start <= '0;
            locked       <= 1'b0;
            lost         <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!enable) begin
                good_periods <= '0;
                bad_periods  <= '0;
                window_timer <= '0;
                locked       <= 1'b0;
            end else begin
                if (lock_ok_sync[1]) begin
                    bad_periods <= '0;
                    if (good_periods != 6'(LOCK_PERIODS)) good_periods <= good_periods + 6'd1;
                end else begin
                    good_periods <= '0;
                    if (bad_periods != 6'(LOSS_PERIODS)) bad_periods <= bad_periods + 6'd1;
                end

                if (!locked) begin
                    window_timer <= '0;
                    window_start <= divided_count;
                    if (locking) locked <= 1'b1;
                end else if ((!lock_ok_sync[1] && bad_periods == 6'(LOSS_PERIODS - 1))
                             || (window_timer == 7'(WINDOW_CYCLES - 1) && count_off)) begin
                    locked       <= 1'b0;
                    lost         <= 1'b1;
                    good_periods <= '0;
                    bad_periods  <= '0;
                end else if (window_timer == 7'(WINDOW_CYCLES - 1)) begin
                    window_timer <= '0;
                    window_start <= divided_count;
                end else begin
                    window_timer <= window_timer + 7'd1;
                end
            end
        end
    end

endmodule
