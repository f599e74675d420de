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
    logic [5:0] next_if_high;
    logic [5:0] next_if_low;
    logic [5:0] next_code;

    // Code after a decision: drop the trial bit unless kept, then try the next bit
    function automatic logic [5:0] next_trial(input logic keep, input logic [5:0] code,
                                              input logic [5:0] bit_under_test);
        logic [5:0] decided;
        decided = keep ? code : code & ~bit_under_test;
        return bit_under_test[0] ? decided : decided | (bit_under_test >> 1);
    endfunction

    // The third decision arrives from the comparator latch late in the cycle, so
    // the next code is worked out for both of its values and cmp only selects.
    assign next_if_high = next_trial(votes[0] | votes[1], trim, trial_bit);
    assign next_if_low  = next_trial(votes[0] & votes[1], trim, trial_bit);

    sar_cal_select select (
        .cmp    (cmp),
        .if_high(next_if_high),
        .if_low (next_if_low),
        .chosen (next_code)
    );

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
                            trim   <= next_code;
                            if (trial_bit[0]) begin
                                search <= 1'b0;
                                state  <= FINISH;
                            end else begin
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
