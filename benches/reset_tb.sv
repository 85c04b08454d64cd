// Pewcap logic reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam int RESET_CYCLES = 20;
    localparam int RUN_CYCLES = 3000;
    localparam int OUTPUT_BITS = 43;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic osc = 1'b0;
    logic sense = 1'b0;
    logic [5:0] trim;
    logic sel_ref;
    logic cal_done;
    logic cal_error;
    logic cal_range;
    logic [15:0] sensor_count;
    logic [15:0] reference_count;
    logic valid;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] found = '0;
    logic checking = 1'b0;
    int edges = 0;

    always #5 clk = !clk;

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

    assign outputs = {trim, sel_ref, cal_done, cal_error, cal_range, sensor_count, reference_count, valid};

    // Look for X or Z on every clock edge
    always @(clk) begin
        if (checking) begin
            edges++;
            for (int index = 0; index < OUTPUT_BITS; index++) begin
                if ($isunknown(outputs[index]) && !found[index]) begin
                    found[index] = 1'b1;
                    $display("reset_tb: output bit %0d unknown at %0t", index, $realtime);
                end
            end
        end
    end

    // Run osc at 400 ns once reset is released
    always begin
        wait (rst_n === 1'b1 && checking);
        #200 osc = 1'b1;
        #200 osc = 1'b0;
    end

    initial begin
        #2 rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        $display("reset_tb: reset held for %0d cycles", RESET_CYCLES);
        #3.3 rst_n = 1'b1;

        // Raise sense after calibration, then drop it
        repeat (RUN_CYCLES / 2) @(posedge clk);
        sense = 1'b1;
        repeat (RUN_CYCLES / 2) @(posedge clk);
        sense = 1'b0;
        repeat (10) @(posedge clk);
        $display("reset_tb: %0d clock edges checked, cal_done %b, code %0d", edges, cal_done, trim);
        $display("reset_tb done: %0d unknown outputs", $countones(found));
        $finish;
    end

endmodule
