// With vctrl preset to mid-rail, three binary trials of 32 reference cycles find the slowest
// band that still runs fast. That band and one neighbour are then counted over 64 cycles, and
// the one nearer the target is kept. Each count follows a two-cycle gap in which the divider
// is held in reset and the band code changes. A search that ends fast at code 7 or slow at
// code 0 keeps that code with no neighbour, since the end band may reach the target nearer a rail.
module band_search #(
    parameter int unsigned GAP_CYCLES    = 2,
    parameter int unsigned TRIAL_CYCLES  = 32,
    parameter int unsigned CHOICE_CYCLES = 64,
    parameter int unsigned COUNT_WIDTH   = 9
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   abort,
    input  logic                   load,
    input  logic [2:0]             load_band,
    input  logic [COUNT_WIDTH-1:0] divided_count,

    output logic [2:0]             band,
    output logic                   hold_divider,
    output logic                   done
);

    typedef enum logic [1:0] {IDLE, GAP, COUNT} phase_t;

    // Steps: three trials, the code found, its neighbour
    localparam logic [2:0] STEP_TRIAL_FIRST = 3'd0;
    localparam logic [2:0] STEP_TRIAL_LAST  = 3'd2;
    localparam logic [2:0] STEP_FOUND       = 3'd3;
    localparam logic [2:0] STEP_NEIGHBOUR   = 3'd4;
    localparam logic [2:0] STEP_NONE        = 3'd7;

    phase_t                 phase;
    logic [2:0]             step;
    logic [6:0]             timer;
    logic [2:0]             found;
    logic [2:0]             weight;
    logic [2:0]             neighbour;
    logic [COUNT_WIDTH-1:0] start_count;
    logic [COUNT_WIDTH-1:0] found_count;

    // Counts of the step just ended
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] found_distance;
    logic [COUNT_WIDTH-1:0] neighbour_distance;
    logic                   trial_fast;
    logic                   found_fast;

    assign count              = divided_count - start_count;
    assign trial_fast         = count > COUNT_WIDTH'(TRIAL_CYCLES);
    assign found_fast         = found_count > COUNT_WIDTH'(CHOICE_CYCLES);
    assign found_distance     = found_fast ? found_count - COUNT_WIDTH'(CHOICE_CYCLES)
                                           : COUNT_WIDTH'(CHOICE_CYCLES) - found_count;
    assign neighbour_distance = count > COUNT_WIDTH'(CHOICE_CYCLES)
                                ? count - COUNT_WIDTH'(CHOICE_CYCLES)
                                : COUNT_WIDTH'(CHOICE_CYCLES) - count;

    logic [6:0] count_length;
    assign count_length = (step <= STEP_TRIAL_LAST) ? 7'(TRIAL_CYCLES) : 7'(CHOICE_CYCLES);


    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            step         <= STEP_NONE;
            timer        <= '0;
            found        <= '0;
            weight       <= '0;
            neighbour    <= '0;
            start_count  <= '0;
            found_count  <= '0;
            band         <= '0;
            hold_divider <= 1'b1;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;

            if (load) begin
                phase        <= IDLE;
                step         <= STEP_NONE;
                band         <= load_band;
                hold_divider <= 1'b1;
            end else if (abort && !start) begin
                phase        <= IDLE;
                step         <= STEP_NONE;
                hold_divider <= 1'b1;
            end else if (start) begin
                phase        <= GAP;
                step         <= STEP_NONE;
                timer        <= '0;
                found        <= '0;
                weight       <= 3'd4;
                hold_divider <= 1'b1;
            end else begin
                case (phase)
                    IDLE: ;

                    // The divider has been in reset since the edge that opened the gap, so
                    // divided_count is still by now and the step just ended can be judged.
                    GAP: begin
                        timer <= timer + 7'd1;
                        if (timer == 7'd0) begin
                            start_count <= divided_count;
                            case (step)
                                STEP_NONE: begin
                                    band <= 3'd4;
                                    step <= STEP_TRIAL_FIRST;
                                end
                                STEP_TRIAL_FIRST, 3'd1, STEP_TRIAL_LAST: begin
                                    // Fast means the target needs a higher, slower code.
                                    if (trial_fast) found <= found | weight;
                                    if (step == STEP_TRIAL_LAST) begin
                                        band <= trial_fast ? (found | weight) : found;
                                        step <= STEP_FOUND;
                                    end else begin
                                        band <= (trial_fast ? (found | weight) : found) | (weight >> 1);
                                        step <= step + 3'd1;
                                    end
                                    weight <= weight >> 1;
                                end
                                STEP_FOUND: begin
                                    found       <= band;
                                    found_count <= count;
                                    if (count > COUNT_WIDTH'(CHOICE_CYCLES)) begin
                                        if (band == 3'd7) begin
                                            phase <= IDLE;
                                            done  <= 1'b1;
                                        end else begin
                                            neighbour <= band + 3'd1;
                                            band      <= band + 3'd1;
                                            step      <= STEP_NEIGHBOUR;
                                        end
                                    end else if (count < COUNT_WIDTH'(CHOICE_CYCLES)) begin
                                        if (band == 3'd0) begin
                                            phase <= IDLE;
                                            done  <= 1'b1;
                                        end else begin
                                            neighbour <= band - 3'd1;
                                            band      <= band - 3'd1;
                                            step      <= STEP_NEIGHBOUR;
                                        end
                                    end else begin
                                        phase <= IDLE;
                                        done  <= 1'b1;
                                    end
                                end
                                STEP_NEIGHBOUR: begin
                                    // Nearer count wins, a tie keeps the lower code
                                    if (neighbour_distance < found_distance)
                                        band <= neighbour;
                                    else if (neighbour_distance == found_distance)
                                        band <= (neighbour < found) ? neighbour : found;
                                    else
                                        band <= found;
                                    phase <= IDLE;
                                    done  <= 1'b1;
                                end
                                default: begin
                                    phase <= IDLE;
                                    done  <= 1'b1;
                                end
                            endcase
                        end else if (timer == 7'(GAP_CYCLES - 1)) begin
                            phase        <= COUNT;
                            timer        <= '0;
                            hold_divider <= 1'b0;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 7'd1;
                        if (timer == count_length - 7'd1) begin
                            phase        <= GAP;
                            timer        <= '0;
                            hold_divider <= 1'b1;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
