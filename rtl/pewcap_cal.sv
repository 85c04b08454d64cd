// Pewcap start-up calibration

module pewcap_cal #(
    parameter int unsigned TARGET = 160,
    parameter int unsigned COUNT_BITS = 12,
    parameter int unsigned WARMUP_PERIODS = 8,
    // The longest period in range is 84 cycles (835 ns at code 0) and start-up
    // takes up to 1.7 us, so 2048 cycles (20.48 us) cannot cut a working
    // oscillator. It also lies above a quarter of the 12-bit count's full
    // scale, so an oscillator slower than 10.24 us saturates the count before
    // it trips the time-out.
    parameter int unsigned TIMEOUT = 2048,
    // The nearer of two codes lies within half a step (1.4 counts at code 0)
    // plus one count of resolution of the target, so a code in range reads at
    // most 2 counts off. One step is 2.7 counts at code 0 and 1.3 at code 63,
    // so an end code that reads 3 or more counts off is a step out of range.
    parameter int unsigned RANGE_MARGIN = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc_rise,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_error,
    output logic       cal_range
);

    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [COUNT_BITS-1:0] FULL = '1;
    localparam int unsigned QUIET_BITS = $clog2(TIMEOUT);
    localparam logic [QUIET_BITS-1:0] QUIET_LAST = QUIET_BITS'(TIMEOUT - 1);

    typedef enum logic [2:0] {
        SETTLE,
        COUNT,
        DECIDE,
        DONE
    } state_t;

    state_t state;
    logic [2:0] bit_index;
    logic [2:0] periods;
    logic [3:0] skip;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] kept_count;
    logic [COUNT_BITS-1:0] dropped_count;
    logic kept_any;
    logic dropped_any;
    logic floor_trial;
    logic [QUIET_BITS-1:0] quiet;
    logic timed_out;
    logic out_of_range;

    // Search the code, four counted periods a trial
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            trim <= RESET_CODE;
            bit_index <= 3'd5;
            periods <= '0;
            skip <= 4'(WARMUP_PERIODS);
            count <= '0;
            kept_count <= '0;
            dropped_count <= '0;
            kept_any <= 1'b0;
            dropped_any <= 1'b0;
            floor_trial <= 1'b0;
            quiet <= '0;
            timed_out <= 1'b0;
            out_of_range <= 1'b0;
            cal_done <= 1'b0;
            cal_error <= 1'b0;
            cal_range <= 1'b0;
        end else begin
            case (state)
                // Let the bias settle after reset, or drop the period that
                // a new code cut into and one more
                SETTLE: begin
                    if (osc_rise) begin
                        skip <= skip - 1'b1;
                        if (skip == 4'd1) begin
                            state <= COUNT;
                            periods <= '0;
                            count <= '0;
                        end
                    end
                end

                // Count the clock over four periods, saturating
                COUNT: begin
                    if (count != FULL) begin
                        count <= count + 1'b1;
                    end
                    if (osc_rise) begin
                        if (periods == 3'd3) begin
                            state <= DECIDE;
                        end
                        periods <= periods + 1'b1;
                    end
                end

                // Keep the bit while the period is still too long
                DECIDE: begin
                    if (floor_trial) begin
                        floor_trial <= 1'b0;
                        state <= DONE;
                        if (nearer_dropped(count, dropped_count)) begin
                            trim <= 6'd1;
                        end else begin
                            out_of_range <= distance(count) > RANGE_MARGIN[COUNT_BITS-1:0];
                        end
                    end else if (count > TARGET[COUNT_BITS-1:0]) begin
                        kept_count <= count;
                        kept_any <= 1'b1;
                        if (bit_index != 3'd0) begin
                            trim[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                            state <= SETTLE;
                            skip <= 4'd2;
                        end else begin
                            // Code 63 has no dropped trial to compare with
                            state <= DONE;
                            if (dropped_any && nearer_dropped(count, dropped_count)) begin
                                trim <= trim + 1'b1;
                            end
                            if (!dropped_any) begin
                                out_of_range <= distance(count) > RANGE_MARGIN[COUNT_BITS-1:0];
                            end
                        end
                    end else begin
                        dropped_count <= count;
                        dropped_any <= 1'b1;
                        trim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0) begin
                            trim[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                            state <= SETTLE;
                            skip <= 4'd2;
                        end else if (!kept_any) begin
                            // No bit kept, so code 0 is measured before choosing
                            floor_trial <= 1'b1;
                            state <= SETTLE;
                            skip <= 4'd2;
                        end else begin
                            state <= DONE;
                            if (nearer_dropped(kept_count, count)) begin
                                trim[0] <= 1'b1;
                            end
                        end
                    end
                end

                DONE: begin
                    cal_done <= 1'b1;
                    cal_error <= timed_out;
                    cal_range <= out_of_range;
                end

                default: begin
                    state <= SETTLE;
                end
            endcase

            // Give up on a silent osc and hold the reset code
            if (state != DONE) begin
                quiet <= osc_rise ? '0 : quiet + 1'b1;
                if (!osc_rise && quiet == QUIET_LAST) begin
                    state <= DONE;
                    trim <= RESET_CODE;
                    timed_out <= 1'b1;
                    out_of_range <= 1'b0;
                end
            end
        end
    end

    // Prefer the dropped trial only when it lies strictly nearer the target
    function automatic logic nearer_dropped(input logic [COUNT_BITS-1:0] kept,
                                            input logic [COUNT_BITS-1:0] dropped);
        return distance(dropped) < distance(kept);
    endfunction

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
        return value > TARGET[COUNT_BITS-1:0] ? value - TARGET[COUNT_BITS-1:0]
                                              : TARGET[COUNT_BITS-1:0] - value;
    endfunction

endmodule
