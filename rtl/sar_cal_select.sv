// Last stage of the bit decision, kept as its own cell group so that synthesis
// leaves cmp one mux away from the trim registers.
(* keep_hierarchy *)
module sar_cal_select (
    input  logic       cmp,
    input  logic [5:0] if_high,
    input  logic [5:0] if_low,
    output logic [5:0] chosen
);

    assign chosen = cmp ? if_high : if_low;

endmodule
