// Pewcap logic

module pewcap_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        sense,
    output logic [5:0]  trim,
    output logic        sel_ref,
    output logic        cal_done,
    output logic        cal_error,
    output logic        cal_range,
    output logic [15:0] sensor_count,
    output logic [15:0] reference_count,
    output logic        valid
);

    logic [2:0] osc_sync;
    logic osc_rise;

    // Synchronise osc and find its rising edges
    // The stages reset high, so an osc that is already high at reset release
    // gives no edge until it has been seen low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync <= '1;
        end else begin
            osc_sync <= {osc_sync[1:0], osc};
        end
    end

    assign osc_rise = osc_sync[1] & ~osc_sync[2];

    // Trim the reference period at start-up
    pewcap_cal calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .osc_rise (osc_rise),
        .trim     (trim),
        .cal_done (cal_done),
        .cal_error(cal_error),
        .cal_range(cal_range)
    );

    // Measure the sensor against the reference once the code is held
    pewcap_measure measurement (
        .clk            (clk),
        .rst_n          (rst_n),
        .osc_rise       (osc_rise),
        .sense          (sense),
        .cal_done       (cal_done),
        .sel_ref        (sel_ref),
        .sensor_count   (sensor_count),
        .reference_count(reference_count),
        .valid          (valid)
    );

endmodule
