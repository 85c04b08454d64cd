// Pewcap sensor measurement

module pewcap_measure #(
    parameter int unsigned SENSOR_PERIODS = 16,
    parameter int unsigned REFERENCE_PERIODS = 4,
    parameter int unsigned DISCARD_PERIODS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc_rise,
    input  logic        sense,
    input  logic        cal_done,
    output logic        sel_ref,
    output logic [15:0] sensor_count,
    output logic [15:0] reference_count,
    output logic        valid
);

    localparam logic [15:0] FULL = '1;
    localparam logic [1:0] SKIP_START = 2'(DISCARD_PERIODS);
    localparam logic [4:0] SENSOR_LAST = 5'(SENSOR_PERIODS - 1);
    localparam logic [4:0] REFERENCE_LAST = 5'(REFERENCE_PERIODS - 1);

    // An edge seen in the first two cycles after a change of sel_ref left osc
    // before the change, because the synchroniser and the edge detector delay
    // it by two cycles. Those edges are ignored.
    localparam logic [1:0] BLANK_CYCLES = 2'd2;

    typedef enum logic [1:0] {
        IDLE,
        SKIP,
        COUNT,
        STORE
    } state_t;

    state_t state;
    logic [1:0] sense_sync;
    logic [1:0] blank;
    logic [1:0] skip;
    logic [4:0] periods;
    logic [15:0] count;
    logic [15:0] sensor_held;
    logic measuring;
    logic rise;
    logic last_period;

    // Synchronise sense, which the host may drive from another clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sense_sync <= '0;
        end else begin
            sense_sync <= {sense_sync[0], sense};
        end
    end

    assign measuring = sense_sync[1] & cal_done;
    assign rise = osc_rise && blank == 2'd0;
    assign last_period = periods == (sel_ref ? REFERENCE_LAST : SENSOR_LAST);

    // Alternate a sensor window and a reference window while sense is high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            sel_ref <= 1'b1;
            blank <= '0;
            skip <= '0;
            periods <= '0;
            count <= '0;
            sensor_held <= '0;
            sensor_count <= '0;
            reference_count <= '0;
            valid <= 1'b0;
        end else if (!measuring) begin
            state <= IDLE;
            sel_ref <= 1'b1;
            valid <= 1'b0;
        end else begin
            if (blank != 2'd0) begin
                blank <= blank - 1'b1;
            end

            // Count the clock in every window, saturating. A full count also
            // ends the window, so a stopped osc cannot hold the logic.
            if (count != FULL) begin
                count <= count + 1'b1;
            end

            case (state)
                // Select the sensor first
                IDLE: begin
                    sel_ref <= 1'b0;
                    blank <= BLANK_CYCLES;
                    skip <= SKIP_START;
                    count <= '0;
                    state <= SKIP;
                end

                // Drop the period cut by the change and one more
                SKIP: begin
                    if (count == FULL) begin
                        state <= STORE;
                    end else if (rise) begin
                        skip <= skip - 1'b1;
                        if (skip == 2'd1) begin
                            periods <= '0;
                            count <= '0;
                            state <= COUNT;
                        end
                    end
                end

                // Count the clock over the window's periods
                COUNT: begin
                    if (count == FULL) begin
                        state <= STORE;
                    end else if (rise) begin
                        periods <= periods + 1'b1;
                        if (last_period) begin
                            state <= STORE;
                        end
                    end
                end

                // Keep the sensor count until its reference count is ready,
                // then present both and switch the selection
                STORE: begin
                    if (!sel_ref) begin
                        sensor_held <= count;
                    end else begin
                        sensor_count <= sensor_held;
                        reference_count <= count;
                        valid <= 1'b1;
                    end
                    sel_ref <= !sel_ref;
                    blank <= BLANK_CYCLES;
                    skip <= SKIP_START;
                    count <= '0;
                    state <= SKIP;
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
