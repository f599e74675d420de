// sar_cal for ngspice d_cosim

// vlnggen does not keep the port order, so the model has one input and one
// output vector, and the d_cosim instance lists each from its top bit down.
module sar_cal_cosim (
    input  logic [2:0] cosim_in,   // {cmp, rst_n, clk}
    output logic [8:0] cosim_out   // {search, cmp_en, cal_done, trim[5:0]}
);

    sar_cal core (
        .clk      (cosim_in[0]),
        .rst_n    (cosim_in[1]),
        .cmp      (cosim_in[2]),
        .trim     (cosim_out[5:0]),
        .search   (cosim_out[8]),
        .cmp_en   (cosim_out[7]),
        .cal_done (cosim_out[6])
    );

endmodule
