// Reset test: every register starts unknown, and no output bit may stay X or Z after reset
`timescale 1ns / 1ps

module reset_test;

    localparam int CHECK_CYCLES = 120;
    localparam int OUTPUT_BITS  = 22;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] addr;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic       div = 1'b0;
    logic       lock_ok = 1'b0;
    logic [7:0] rdata;
    logic [2:0] band;
    logic [2:0] s;
    logic [1:0] icp;
    logic       stby, pfd_en, preset, div_rst, locked, cal_fail;

    pll_ctrl dut (.*);

    always #10 clk = ~clk;

    // Every output bit, rdata at the address driven now
    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {rdata, band, s, icp, stby, pfd_en, preset, div_rst, locked, cal_fail};
    endfunction

    logic [OUTPUT_BITS-1:0] unknown_bits = '0;
    int          checks = 0;

    task automatic check(string when);
        logic [OUTPUT_BITS-1:0] value;
        value = outputs();
        checks++;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
                if (!unknown_bits[bit_index])
                    $display("unknown output bit %0d %s: %b", bit_index, when, value);
                unknown_bits[bit_index] = 1'b1;
            end
    endtask

    initial begin
        // Inputs other than rst_n known, registers left as Icarus starts them
        rst_n = 1'bx;
        addr  = 2'd0;
        #35;
        rst_n = 1'b0;
        #45;

        // In reset, every address read back
        for (int address = 0; address < 4; address++) begin
            addr = 2'(address);
            #1 check("in reset");
        end

        // Out of reset, through the bias wait and into preset
        @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
            @(negedge clk);
            addr = 2'(cycle % 4);
            #1 check($sformatf("%0d cycles after reset", cycle));
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
