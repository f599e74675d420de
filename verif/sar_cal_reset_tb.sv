// sar_cal outputs must be known from reset on, in Icarus

// One DUT with its clock and comparator. The comparator output is unknown in
// reset and until the first evaluation after release, so that a read of it
// outside a compare can reach the outputs.
module sar_cal_reset_case #(
    parameter bit    ClockInReset = 1'b1,
    parameter string Name = "case"
) (
    output int unsigned unknown_outputs,
    output logic       finished
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam time HalfPeriod = 10ns;
    localparam logic [5:0] LastPositiveCode = 6'd40;
    localparam int Outputs = 9;

    logic       clk;
    logic       clock_on;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       search;
    logic       cmp_en;
    logic       cal_done;
    logic [Outputs-1:0] flagged;

    sar_cal dut (.*);

    // Clock
    initial clk = 1'b0;
    always #HalfPeriod if (clock_on) clk = ~clk;

    // Comparator, positive up to code 40
    always @(negedge clk)
        if (cmp_en === 1'b1) cmp <= trim <= LastPositiveCode;

    function automatic string output_name(input int index);
        case (index)
            6: return "cal_done";
            7: return "cmp_en";
            8: return "search";
            default: return $sformatf("trim[%0d]", index);
        endcase
    endfunction

    // Each output counts once in each phase of the test
    task automatic check(input string moment);
        logic [Outputs-1:0] outputs;
        outputs = {search, cmp_en, cal_done, trim};
        for (int index = 0; index < Outputs; index++)
            if ($isunknown(outputs[index]) && !flagged[index]) begin
                flagged[index] = 1'b1;
                unknown_outputs++;
                $display("%s: %s unknown %s, at %0t", Name, output_name(index), moment, $realtime);
            end
    endtask

    task automatic cycles(input int count, input string moment);
        repeat (count) begin
            @(posedge clk);
            #1ns check(moment);
            @(negedge clk);
            #1ns check(moment);
        end
    endtask

    task automatic assert_reset(input string moment);
        flagged = '0;
        rst_n = 1'b0;
        cmp = 1'bx;
        #1ns check(moment);
        cycles(4, moment);
    endtask

    task automatic release_reset(input int count, input string moment);
        @(negedge clk);
        #5ns rst_n = 1'b1;
        flagged = '0;
        cycles(count, moment);
    endtask

    // Reset is driven low at time zero by a procedural assignment, which Icarus
    // takes as a falling edge. A declaration initialiser (logic rst_n = 1'b0)
    // makes no event, so the outputs would stay unknown until the first clock
    // edge. That comes from the simulator's event order, not from the design.
    initial begin
        $timeformat(-9, 0, " ns", 0);
        unknown_outputs = 0;
        finished = 1'b0;
        flagged = '0;
        rst_n = 1'b0;
        cmp = 1'bx;
        clock_on = ClockInReset;

        #1ns check("at power-up in reset");
        if (!ClockInReset) begin
            #100ns check("at power-up in reset, clock stopped");
            clock_on = 1'b1;
        end
        cycles(4, "at power-up in reset");

        release_reset(80, "after the first release");
        assert_reset("in reset after cal_done");
        release_reset(50, "after the second release");
        assert_reset("in reset during the search");
        release_reset(80, "after the third release");

        finished = 1'b1;
    end

endmodule

module sar_cal_reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    int unsigned running_unknown;
    int unsigned stopped_unknown;
    logic        running_finished;
    logic        stopped_finished;

    sar_cal_reset_case #(.ClockInReset(1'b1), .Name("clock running in reset")) running (
        .unknown_outputs (running_unknown),
        .finished        (running_finished)
    );

    sar_cal_reset_case #(.ClockInReset(1'b0), .Name("clock stopped at power-up")) stopped (
        .unknown_outputs (stopped_unknown),
        .finished        (stopped_finished)
    );

    initial begin
        wait (running_finished === 1'b1 && stopped_finished === 1'b1);
        $display("unknown_outputs = %0d", running_unknown + stopped_unknown);
        $finish(0);
    end

endmodule
