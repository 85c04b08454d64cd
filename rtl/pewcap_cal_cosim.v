// Pewcap logic for d_cosim

// The generated C++ header sets the port order, so every input shares one
// vector and every output another. Bit order matches the d_cosim node lists.
// The flags and the counts stay inside, because the calibration bench has no
// nodes for them.
module pewcap_cal_cosim (
    input  wire [3:0] inputs,
    output wire [7:0] outputs
);

    wire cal_error;
    wire cal_range;
    wire [15:0] sensor_count;
    wire [15:0] reference_count;
    wire valid;

    pewcap_logic logic_top (
        .clk            (inputs[3]),
        .rst_n          (inputs[2]),
        .osc            (inputs[1]),
        .sense          (inputs[0]),
        .trim           (outputs[5:0]),
        .sel_ref        (outputs[6]),
        .cal_done       (outputs[7]),
        .cal_error      (cal_error),
        .cal_range      (cal_range),
        .sensor_count   (sensor_count),
        .reference_count(reference_count),
        .valid          (valid)
    );

endmodule
