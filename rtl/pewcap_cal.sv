// Pewcap start-up calibration

module pewcap_cal #(
    parameter int unsigned TARGET = 160,
    parameter int unsigned COUNT_BITS = 12,
    parameter int unsigned WARMUP_PERIODS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc,
    input  logic       sense,
    output logic [5:0] trim,
    output logic       sel_ref,
    output logic       cal_done
);

    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [COUNT_BITS-1:0] FULL = '1;

    typedef enum logic [2:0] {
        SETTLE,
        COUNT,
        DECIDE,
        DONE
    } state_t;

    state_t state;
    logic [2:0] osc_sync;
    logic osc_rise;
    logic [2:0] bit_index;
    logic [2:0] periods;
    logic [3:0] skip;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] kept_count;
    logic [COUNT_BITS-1:0] dropped_count;
    logic kept_any;
    logic dropped_any;
    logic floor_trial;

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
            cal_done <= 1'b0;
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
                end

                default: begin
                    state <= SETTLE;
                end
            endcase
        end
    end

    // Select the sensor only once the code is held
    assign sel_ref = !cal_done | !sense;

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
