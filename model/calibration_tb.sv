// Pewcap calibration record

`timescale 1ns / 1ps

module calibration_tb;

    localparam real CLOCK_NS = 10.0;
    localparam real LIMIT_NS = 200000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sense = 1'b0;
    logic bias_on = 1'b1;

    // Model inputs, from the bench before reset release and from the logic after
    logic bench_drive = 1'b1;
    logic [5:0] model_trim;
    logic model_sel;
    logic osc;

    logic [5:0] trim;
    logic sel_ref;
    logic cal_done;
    logic cal_error;
    logic cal_range;
    logic [15:0] sensor_count;
    logic [15:0] reference_count;
    logic valid;

    string parameters;
    real untrimmed_target = 0.0;
    real untrimmed_ns;
    real at_full;
    real at_half;
    real release_ns;
    real done_ns;
    real reference_ns;
    bit tracing = 1'b0;
    real last_rise_ns = -1.0;

    always #(CLOCK_NS / 2.0) clk = !clk;

    assign model_trim = bench_drive ? 6'd32 : trim;
    assign model_sel = bench_drive ? 1'b1 : sel_ref;

    pewcap_model model (
        .bias_on(bias_on),
        .trim   (model_trim),
        .sel_ref(model_sel),
        .osc    (osc)
    );

    pewcap_logic dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .osc            (osc),
        .sense          (sense),
        .trim           (trim),
        .sel_ref        (sel_ref),
        .cal_done       (cal_done),
        .cal_error      (cal_error),
        .cal_range      (cal_range),
        .sensor_count   (sensor_count),
        .reference_count(reference_count),
        .valid          (valid)
    );

    // Print every period of the model while tracing
    always @(posedge osc) begin
        if (tracing && last_rise_ns >= 0.0) begin
            $display("trace %.5f %0d %.4f", ($realtime - release_ns) / 1000.0, model_trim, $realtime - last_rise_ns);
        end
        last_rise_ns = $realtime;
    end

    // Average settled periods of the model as it is driven now
    task automatic settled_period(input int count, output real period_ns);
        real start_ns;

        repeat (3) @(posedge osc);
        start_ns = $realtime;
        repeat (count) @(posedge osc);
        period_ns = ($realtime - start_ns) / count;
    endtask

    // Stop a run whose osc or calibration never ends
    initial begin
        #(LIMIT_NS);
        $display("Error: calibration_tb: no end after %0.0f us", LIMIT_NS / 1000.0);
        $finish;
    end

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) begin
            $display("Error: calibration_tb: no +parameters=FILE");
            $finish;
        end
        model.load_parameters(parameters);
        void'($value$plusargs("untrimmed_ns=%g", untrimmed_target));

        // Fit the code-32 period as a / scale + b and set the scale for the
        // requested untrimmed period
        if (untrimmed_target > 0.0) begin
            model.current_scale = 1.0;
            settled_period(4, at_full);
            model.current_scale = 0.5;
            settled_period(4, at_half);
            model.current_scale = (at_half - at_full) / (untrimmed_target - (2.0 * at_full - at_half));
            if (model.current_scale <= 0.0) begin
                $display("Error: calibration_tb: no current scale gives %0.1f ns", untrimmed_target);
                $finish;
            end
        end
        settled_period(8, untrimmed_ns);

        // Release reset between clock edges, with the logic driving the model
        repeat (4) @(posedge clk);
        bench_drive = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        release_ns = $realtime;
        tracing = $test$plusargs("trace");
        wait (cal_done === 1'b1);
        done_ns = $realtime;

        // Reference period at the held code
        settled_period(8, reference_ns);
        tracing = 1'b0;
        $display("result scale=%.6f untrimmed_ns=%.4f code=%0d reference_ns=%.4f cal_time_us=%.4f cal_range=%0d cal_error=%0d",
                 model.current_scale, untrimmed_ns, trim, reference_ns, (done_ns - release_ns) / 1000.0,
                 cal_range, cal_error);
        $finish;
    end

endmodule
