// Sequence test: the sequencer's cycle counts at pll_ctrl's port, which tests/test_sequence.py holds the loop model to
`timescale 1ns / 1ps

module sequence_test;

    localparam real PERIOD = 20.0;
    // div_rst falling to the divider's first oscillator cycle, as the model takes it
    localparam real LATENCY = 1.5;
    // The PFD's lock flop settles lock_ok about this long after a reference edge.
    localparam real LOCK_OK_DELAY = 1.0;
    localparam int  WAKE_RUNS = 40;
    localparam int  LATE_START = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] addr = 2'd0;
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

    always #(PERIOD / 2) clk = ~clk;

    // Each band at the preset level in MHz, code 0 fastest, from the model bench at tt
    real band_mhz [0:7];
    real band_scale = 1.0;
    int  divide = 16;
    // The divided clock's error once the loop runs, as a fraction
    real run_error = 0.0;

    initial begin
        band_mhz[0] = 1216.4; band_mhz[1] = 1079.2; band_mhz[2] = 932.6; band_mhz[3] = 820.2;
        band_mhz[4] = 710.8;  band_mhz[5] = 626.7;  band_mhz[6] = 547.8; band_mhz[7] = 475.1;
    end

    // Reference edges, and the PFD's comparisons since pfd_en rose
    int edge_number = 0;
    int comparison = 0;
    int clean_from = 1;
    int break_at = 0;

    // pfd_en read here is its level before this edge, so a high level makes this edge a comparison.
    always @(posedge clk) begin
        edge_number = edge_number + 1;
        if (pfd_en === 1'b1) begin
            comparison = comparison + 1;
            lock_ok <= #(LOCK_OK_DELAY) (comparison >= clean_from && comparison != break_at);
        end else begin
            comparison = 0;
            lock_ok <= #(LOCK_OK_DELAY) 1'b0;
        end
    end

    // Divider: the band's count while preset holds the search, the reference once the loop runs
    real divided_period;

    always @(negedge div_rst) begin : divider
        divided_period = preset ? divide * 1000.0 / (band_mhz[band] * band_scale)
                                : PERIOD / (1.0 + run_error);
        #(LATENCY + divided_period);
        forever begin
            div = 1'b1;
            #(divided_period / 2);
            div = 1'b0;
            #(divided_period / 2);
        end
    end

    always @(posedge div_rst) begin
        disable divider;
        div = 1'b0;
    end

    // Outputs move on rising edges, so they are read on the falling edge that follows.
    task automatic write(input logic [1:0] address, input logic [7:0] value, output int taken);
        @(negedge clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clk);
        we    = 1'b0;
        taken = edge_number;
    endtask

    // rst_n low for a few cycles, then high this long after a rising edge
    task automatic reset(input real after_edge, output int released);
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(after_edge);
        rst_n = 1'b1;
        released = edge_number;
    endtask

    int rst_edge, taken, preset_rise, preset_fall, release_edge, locked_edge, asleep, wake_edge, awake;
    int first_band, retry_band, back_band, retry_edge, back_edge, failed_edge;

    initial begin
        // Cold start with the band override, rst_n rising just after an edge
        clean_from = 1;
        break_at   = 0;
        reset(1.0, rst_edge);
        repeat (5) @(negedge clk);
        write(2'd1, 8'h83, taken);
        @(negedge clk);
        while (!preset) @(negedge clk);
        preset_rise = edge_number;
        while (preset) @(negedge clk);
        preset_fall = edge_number;
        while (!pfd_en) @(negedge clk);
        release_edge = edge_number;
        if (div_rst) $display("error = div_rst high after the release");
        while (!locked) @(negedge clk);
        locked_edge = edge_number;
        $display("override_reset_to_preset = %0d", preset_rise - rst_edge);
        $display("override_preset = %0d", preset_fall - preset_rise);
        $display("override_preset_to_release = %0d", release_edge - preset_fall);
        $display("override_reset_to_release = %0d", release_edge - rst_edge);
        $display("override_release_to_locked = %0d", locked_edge - release_edge);
        $display("override_band = %0d", band);

        // Standby and wake, each wake with a clean run of m comparisons, one bad and then clean
        for (int run = 0; run <= WAKE_RUNS; run++) begin
            write(2'd2, 8'h11, taken);
            @(negedge clk);
            while (!stby) @(negedge clk);
            asleep = edge_number;
            if (run == 0) $display("standby_write_to_stby = %0d", asleep - taken);
            repeat (20) @(negedge clk);
            clean_from = run == WAKE_RUNS ? LATE_START : 1;
            break_at   = run == WAKE_RUNS ? 0 : run + 1;
            write(2'd2, 8'h10, wake_edge);
            while (stby) @(negedge clk);
            awake = edge_number;
            while (!pfd_en) @(negedge clk);
            release_edge = edge_number;
            if (preset) $display("error = preset high at a wake");
            while (!locked) @(negedge clk);
            locked_edge = edge_number;
            $display("wake run=%0d clean_from=%0d break_at=%0d sleep_exit=%0d clamp=%0d release_to_locked=%0d write_to_locked=%0d",
                     run, clean_from, break_at, awake - wake_edge, release_edge - awake,
                     locked_edge - release_edge, locked_edge - wake_edge);
        end

        // Cold start with the search at every ratio, rst_n rising just before an edge for the first
        clean_from = 1;
        break_at   = 0;
        for (int ratio = 11; ratio <= 18; ratio++) begin
            // Ratio 11 stands for 12 with every band 45% fast, so the search ends fast at code 7.
            divide     = ratio < 12 ? 12 : ratio;
            band_scale = ratio < 12 ? 1.45 : 1.0;
            reset(ratio == 11 ? PERIOD - 1.0 : 1.0, rst_edge);
            repeat (5) @(negedge clk);
            write(2'd0, 8'(divide), taken);
            @(negedge clk);
            while (!preset) @(negedge clk);
            preset_rise = edge_number;
            while (!pfd_en) @(negedge clk);
            release_edge = edge_number;
            $display("search divide=%0d scale=%0.3f band=%0d cal_fail=%0d reset_to_preset=%0d reset_to_release=%0d",
                     divide, band_scale, band, cal_fail, preset_rise - rst_edge, release_edge - rst_edge);
        end

        // Lock flagged on the acquire timer's last edge, one edge before and one after, with the
        // band override so each start takes the same edges
        for (int edge_wanted = 255; edge_wanted <= 257; edge_wanted++) begin
            clean_from = edge_wanted - 22;
            break_at   = 0;
            reset(1.0, rst_edge);
            repeat (5) @(negedge clk);
            write(2'd1, 8'h83, taken);
            @(negedge clk);
            while (!pfd_en) @(negedge clk);
            release_edge = edge_number;
            while (!locked && !preset) @(negedge clk);
            $display("last_edge wanted=%0d clean_from=%0d kept=%0d release_to_end=%0d cal_fail=%0d",
                     edge_wanted, clean_from, locked, edge_number - release_edge, cal_fail);
            repeat (5) @(negedge clk);
            if (locked && cal_fail) $display("error = cal_fail high beside a kept lock");
        end
        write(2'd1, 8'h00, taken);

        // Retry with no lock: the first code, the retry's after the count's sign and the return
        // after cal_fail. Ratio 11 stands for 12 with every band 45% fast, ratio 19 for 18 with
        // every band at 0.6, so the search ends at code 7 or 0.
        clean_from = 1000000;
        for (int run = 0; run < 8; run++) begin
            case (run)
                0: begin divide = 16; band_scale = 1.0;  run_error = 0.0;    end
                1: begin divide = 16; band_scale = 1.0;  run_error = 0.01;   end
                2: begin divide = 16; band_scale = 1.0;  run_error = -0.01;  end
                3: begin divide = 15; band_scale = 1.0;  run_error = 0.005;  end
                4: begin divide = 15; band_scale = 1.0;  run_error = -0.005; end
                5: begin divide = 16; band_scale = 1.0;  run_error = 0.003;  end
                6: begin divide = 12; band_scale = 1.45; run_error = 0.01;   end
                default: begin divide = 18; band_scale = 0.6; run_error = -0.01; end
            endcase
            reset(1.0, rst_edge);
            repeat (5) @(negedge clk);
            write(2'd0, 8'(divide), taken);
            @(negedge clk);
            while (!pfd_en) @(negedge clk);
            release_edge = edge_number;
            first_band = band;
            while (pfd_en) @(negedge clk);
            while (!pfd_en) @(negedge clk);
            retry_edge = edge_number;
            retry_band = band;
            while (!cal_fail) @(negedge clk);
            failed_edge = edge_number;
            while (!pfd_en) @(negedge clk);
            back_edge = edge_number;
            back_band = band;
            $display("retry divide=%0d scale=%0.3f error=%0.4f first=%0d retry=%0d back=%0d first_to_retry=%0d retry_to_fail=%0d retry_to_back=%0d",
                     divide, band_scale, run_error, first_band, retry_band, back_band,
                     retry_edge - release_edge, failed_edge - retry_edge, back_edge - retry_edge);
            repeat (20) @(negedge clk);
            if (!pfd_en || !cal_fail || locked) $display("error = acquire after cal_fail does not hold");
        end
        run_error  = 0.0;
        band_scale = 1.0;

        $display("latency_ns = %0.3f", LATENCY);
        for (int code = 0; code < 8; code++) $display("band_mhz %0d = %0.1f", code, band_mhz[code]);
        $display("sequence_done = 1");
        $finish;
    end

    // A sequence that stalls ends the run, and the missing lines fail the test.
    initial begin
        #(PERIOD * 40000);
        $display("error = the sequence stalled");
        $finish;
    end

endmodule
