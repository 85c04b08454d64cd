// Pewcap calibration for d_cosim

// The generated C++ header sets the port order, so every input shares one
// vector and every output another. Bit order matches the d_cosim node lists.
module pewcap_cal_cosim (
    input  wire [3:0] inputs,
    output wire [7:0] outputs
);

    pewcap_cal calibration (
        .clk     (inputs[3]),
        .rst_n   (inputs[2]),
        .osc     (inputs[1]),
        .sense   (inputs[0]),
        .trim    (outputs[5:0]),
        .sel_ref (outputs[6]),
        .cal_done(outputs[7])
    );

endmodule
