// Control registers of the PLL
module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic       locked,
    input  logic       cal_fail,
    input  logic       searching,
    input  logic [2:0] band,

    output logic [4:0] divide,
    output logic       override,
    output logic [2:0] override_band,
    output logic [1:0] icp,
    output logic       standby,
    output logic       retune
);

    localparam logic [1:0] ADDRESS_DIVIDE  = 2'd0;
    localparam logic [1:0] ADDRESS_BAND    = 2'd1;
    localparam logic [1:0] ADDRESS_CONTROL = 2'd2;
    localparam logic [1:0] ADDRESS_STATUS  = 2'd3;

    localparam int unsigned DIVIDE_MIN   = 12;
    localparam int unsigned DIVIDE_MAX   = 18;
    localparam logic [4:0]  DIVIDE_RESET = 5'd16;
    localparam logic [1:0]  ICP_RESET    = 2'd1;

    logic divide_in_range;
    assign divide_in_range = wdata[4:0] >= DIVIDE_MIN[4:0] && wdata[4:0] <= DIVIDE_MAX[4:0]
                             && wdata[7:5] == 3'd0;

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divide        <= DIVIDE_RESET;
            override      <= 1'b0;
            override_band <= 3'd0;
            icp           <= ICP_RESET;
            standby       <= 1'b0;
            retune        <= 1'b0;
        end else begin
            retune <= 1'b0;
            if (we) begin
                case (addr)
                    // A ratio outside 12 to 18 would leave S beyond the counter's range, so we drop the write.
                    ADDRESS_DIVIDE: if (divide_in_range) begin
                        divide <= wdata[4:0];
                        retune <= 1'b1;
                    end
                    ADDRESS_BAND: begin
                        override      <= wdata[7];
                        override_band <= wdata[2:0];
                        retune        <= 1'b1;
                    end
                    ADDRESS_CONTROL: begin
                        standby <= wdata[0];
                        icp     <= wdata[5:4];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Reads
    always_comb begin
        case (addr)
            ADDRESS_DIVIDE:  rdata = {3'd0, divide};
            ADDRESS_BAND:    rdata = {override, 4'd0, override_band};
            ADDRESS_CONTROL: rdata = {2'd0, icp, 3'd0, standby};
            ADDRESS_STATUS:  rdata = {2'd0, band, searching, cal_fail, locked};
            default:         rdata = 8'd0;
        endcase
    end

endmodule
