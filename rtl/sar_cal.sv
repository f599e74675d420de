// Offset calibration for the Kakrel receiver, run once after every reset release.
// The trim DAC is held at mid code while the analog front end settles, then a
// successive-approximation search tries bits 5 down to 0. Each trial code settles
// for two cycles and the bit is kept when at least two of three comparator
// decisions say the output is still positive. The final code then holds with
// cal_done high and the comparator stopped until the next reset.

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       search,
    output logic       cmp_en,
    output logic       cal_done
);

    localparam logic [5:0] MidCode = 6'b100000;
    localparam logic [4:0] LastSettleCycle = 5'd31;

    typedef enum logic [1:0] {
        SETTLE,
        TRIAL,
        FINISH,
        DONE
    } state_t;

    // Reset synchroniser
    logic [1:0] reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    logic run_n;
    assign run_n = reset_sync[1];

    // Search state
    state_t     state;
    logic [4:0] count;
    logic [5:0] trial_bit;
    logic [1:0] votes;
    logic       keep;
    logic [5:0] decided;

    // The third decision is used straight from the comparator latch, so the
    // bit is resolved on the same edge that reads it.
    assign keep    = (votes[0] & votes[1]) | (votes[0] & cmp) | (votes[1] & cmp);
    assign decided = keep ? trim : trim & ~trial_bit;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state     <= SETTLE;
            count     <= '0;
            trial_bit <= MidCode;
            votes     <= '0;
            trim      <= MidCode;
            search    <= 1'b1;
            cmp_en    <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    count <= count + 5'd1;
                    if (count == LastSettleCycle) begin
                        count <= '0;
                        state <= TRIAL;
                    end
                end

                // Steps 0 and 1 settle the trial code, steps 2 to 4 compare
                TRIAL: begin
                    count <= count + 5'd1;
                    case (count)
                        5'd1: cmp_en <= 1'b1;
                        5'd2: votes[0] <= cmp;
                        5'd3: votes[1] <= cmp;
                        5'd4: begin
                            count  <= '0;
                            cmp_en <= 1'b0;
                            if (trial_bit[0]) begin
                                trim   <= decided;
                                search <= 1'b0;
                                state  <= FINISH;
                            end else begin
                                trim      <= decided | (trial_bit >> 1);
                                trial_bit <= trial_bit >> 1;
                            end
                        end
                        default: ;
                    endcase
                end

                // Two cycles on the final code before it is reported
                FINISH: begin
                    count <= count + 5'd1;
                    if (count == 5'd1) begin
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end
                end

                DONE: ;
            endcase
        end
    end

endmodule
