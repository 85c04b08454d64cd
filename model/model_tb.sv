// Pewcap model period

`timescale 1ns / 1ps

module model_tb;

    logic bias_on = 1'b1;
    logic [5:0] trim = 6'd32;
    logic sel_ref = 1'b1;
    logic osc;
    string parameters;
    real sensor_pf = 12.0;
    real settle_ns = 3000.0;
    int code = 32;
    int periods = 8;
    real first;
    real last;

    pewcap_model oscillator (.bias_on, .trim, .sel_ref, .osc);

    initial begin
        if ($value$plusargs("parameters=%s", parameters)) begin
            oscillator.load_parameters(parameters);
        end
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("sensor_pf=%g", sensor_pf));
        void'($value$plusargs("settle_ns=%g", settle_ns));
        trim = 6'(code);
        sel_ref = $test$plusargs("sensor") ? 1'b0 : 1'b1;
        oscillator.sensor_farad = sensor_pf * 1e-12;

        // Stop a model that never oscillates, by simulated time
        fork
            begin
                #(settle_ns + 20000.0);
                $display("Error: model: fewer than %0d periods in %.0f ns", periods + 1, settle_ns + 20000.0);
                $finish(1);
            end
        join_none

        // Average whole periods after the start
        #(settle_ns);
        @(posedge osc);
        first = $realtime;
        repeat (periods) @(posedge osc);
        last = $realtime;
        $display("period_ns = %.4f", (last - first) / periods);
        $finish;
    end

endmodule
