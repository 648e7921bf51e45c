// The divided clock drives a Gray counter in its own domain, which the reference domain reads
// back through two flops, so the band search and the loss check each take differences of one
// free-running count. The search reads the first flop on the edge after the divider is put in
// reset, because the next band code must be set inside the two-cycle gap. By then the count
// is still and the flop has had a whole period to settle.
module pll_ctrl #(
    // Ten bits hold the acquire timer's count of up to about 850 at the ring's fastest.
    parameter int unsigned COUNT_WIDTH = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       div,
    input  logic       lock_ok,

    output logic [2:0] band,
    output logic [2:0] s,
    output logic [1:0] icp,
    output logic       stby,
    output logic       pfd_en,
    output logic       preset,
    output logic       div_rst,
    output logic       locked,
    output logic       cal_fail
);

    localparam logic [4:0] DIVIDE_BASE = 5'd12;

    logic [4:0] divide;
    logic       override;
    logic [2:0] override_band;
    logic       standby;
    logic       retune;
    logic       searching;
    logic       search_start;
    logic       search_abort;
    logic       search_load;
    logic [2:0] load_band;
    logic       search_done;
    logic       hold_divider;
    logic       sequence_div_rst;
    logic       locking;
    logic       lost;

    // Reset goes at once and comes back on the reference clock, so no flop of this domain
    // sees rst_n rise near its clock edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Divided-clock domain. reset_n is released while div_rst holds the divider, so no divided
    // edge can meet the reset release.
    logic [COUNT_WIDTH-1:0] divided_binary;
    logic [COUNT_WIDTH-1:0] divided_gray;

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            divided_binary <= '0;
            divided_gray   <= '0;
        end else begin
            divided_binary <= divided_binary + 1'b1;
            divided_gray   <= (divided_binary + 1'b1) ^ ((divided_binary + 1'b1) >> 1);
        end
    end

    // Back to the reference domain
    logic [COUNT_WIDTH-1:0] gray_first;
    logic [COUNT_WIDTH-1:0] gray_second;
    logic [COUNT_WIDTH-1:0] count_first;
    logic [COUNT_WIDTH-1:0] count_second;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_first  <= '0;
            gray_second <= '0;
        end else begin
            gray_first  <= divided_gray;
            gray_second <= gray_first;
        end
    end

    always_comb begin
        for (int bit_index = COUNT_WIDTH - 1; bit_index >= 0; bit_index--) begin
            count_first[bit_index]  = ^(gray_first >> bit_index);
            count_second[bit_index] = ^(gray_second >> bit_index);
        end
    end

    pll_regs registers (
        .clk, .rst_n(reset_n), .addr, .wdata, .we, .rdata,
        .locked, .cal_fail, .searching, .band,
        .divide, .override, .override_band, .icp, .standby, .retune
    );

    pll_seq #(.COUNT_WIDTH(COUNT_WIDTH)) sequencer (
        .clk, .rst_n(reset_n), .standby, .retune, .override, .search_done, .locked, .locking,
        .lost, .band, .override_band, .divided_count(count_second),
        .search_start, .search_abort, .search_load, .load_band, .searching,
        .stby, .pfd_en, .preset,
        .div_rst(sequence_div_rst), .cal_fail
    );

    band_search #(.COUNT_WIDTH(COUNT_WIDTH)) search (
        .clk, .rst_n(reset_n),
        .start(search_start), .abort(search_abort), .load(search_load), .load_band,
        .divided_count(count_first),
        .band, .hold_divider, .done(search_done)
    );

    lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) detector (
        .clk, .rst_n(reset_n), .pfd_en, .lock_ok,
        .divided_count(count_second),
        .locked, .locking, .lost
    );

    assign div_rst = sequence_div_rst & hold_divider;
    assign s       = 3'(divide - DIVIDE_BASE);

endmodule
