// Pewcap logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS = 10.0;
    localparam real TARGET_NS = 400.0;
    localparam int TIMEOUT = 2048;
    localparam int WATCHDOG_CYCLES = 1500000;

    // Clock, reset and the bench's own inputs
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sense = 1'b0;
    logic bias_on = 1'b1;

    // Model inputs, from the logic or from the bench while it measures
    logic bench_drive = 1'b0;
    logic [5:0] bench_trim = 6'd32;
    logic bench_sel = 1'b1;
    logic [5:0] model_trim;
    logic model_sel;
    logic model_osc;

    // osc to the logic: 0 from the model, 1 held low, 2 held high
    int osc_mode = 0;
    logic osc;

    // Logic outputs
    logic [5:0] trim;
    logic sel_ref;
    logic cal_done;
    logic cal_error;
    logic cal_range;
    logic [15:0] sensor_count;
    logic [15:0] reference_count;
    logic valid;

    // Results
    int checks = 0;
    int failures = 0;
    longint cycle = 0;

    always #(CLOCK_NS / 2.0) clk = !clk;

    assign model_trim = bench_drive ? bench_trim : trim;
    assign model_sel = bench_drive ? bench_sel : sel_ref;
    assign osc = osc_mode == 1 ? 1'b0 : osc_mode == 2 ? 1'b1 : model_osc;

    pewcap_model model (
        .bias_on(bias_on),
        .trim   (model_trim),
        .sel_ref(model_sel),
        .osc    (model_osc)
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

    // Stop a run that never ends
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle > WATCHDOG_CYCLES) begin
            $display("watchdog: no end after %0d cycles", WATCHDOG_CYCLES);
            $fatal(1, "watchdog");
        end
    end

    // Count rising edges at the logic's osc input and at the model
    int rises = 0;
    real last_rise_ns = 0.0;
    int model_rises = 0;
    real model_rise_ns = 0.0;
    int rises_at_edge = 0;

    always @(posedge osc) begin
        rises++;
        last_rise_ns = $realtime;
    end

    always @(posedge model_osc) begin
        model_rises++;
        model_rise_ns = $realtime;
    end

    always @(posedge clk) begin
        rises_at_edge <= rises;
    end

    // Record the measurement's selection changes and pairs
    logic watching = 1'b0;
    logic last_sel = 1'b1;
    logic last_valid = 1'b0;
    logic [15:0] last_sensor = '0;
    logic [15:0] last_reference = '0;
    int sense_low_cycles = 0;
    int change_rises[$];
    int change_sel[$];
    int pair_sensor[$];
    int pair_reference[$];
    int valid_faults = 0;
    int atomic_faults = 0;
    int session_falls = 0;

    always @(negedge clk) begin
        sense_low_cycles = sense ? 0 : sense_low_cycles + 1;
        if (watching) begin
            if (sel_ref !== last_sel) begin
                change_rises.push_back(rises_at_edge);
                change_sel.push_back(int'(sel_ref));
            end

            // A pair loads on the edge that leaves the reference, except the
            // first such edge after sense rises
            if (last_sel && !sel_ref) begin
                session_falls++;
                if (session_falls > 1) begin
                    pair_sensor.push_back(int'(sensor_count));
                    pair_reference.push_back(int'(reference_count));
                    if (!valid) begin
                        valid_faults++;
                    end
                end else if (valid) begin
                    valid_faults++;
                end
            end else if (sensor_count !== last_sensor || reference_count !== last_reference) begin
                atomic_faults++;
            end

            // valid rises only with a pair and falls only with sense
            if (valid && !last_valid && !(last_sel && !sel_ref && session_falls > 1)) begin
                valid_faults++;
            end
            if (!valid && last_valid && sense_low_cycles == 0) begin
                valid_faults++;
            end
            if (valid && (!cal_done || sense_low_cycles > 3)) begin
                valid_faults++;
            end
        end
        if (!sense) begin
            session_falls = 0;
        end
        last_sel = sel_ref;
        last_valid = valid;
        last_sensor = sensor_count;
        last_reference = reference_count;
    end

    // Count and report one check
    task automatic check(input string name, input bit pass, input string figures);
        checks++;
        if (pass) begin
            $display("pass: %s: %s", name, figures);
        end else begin
            failures++;
            $display("miss: %s: %s", name, figures);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int round_count(input real cycles);
        return int'(cycles + 0.5);
    endfunction

    // Wait for rising edges of the model, giving up after a number of cycles
    task automatic wait_model_rises(input int count, input int limit, output bit seen);
        int target;
        int waited;

        target = model_rises + count;
        waited = 0;
        while (model_rises < target && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        seen = model_rises >= target;
    endtask

    // Time settled periods of the model at one code, with the bench driving it
    task automatic model_period(input int code, input bit reference, input int count, output real period_ns);
        real start_ns;
        bit seen;

        bench_trim = 6'(code);
        bench_sel = reference;
        bench_drive = 1'b1;
        wait_model_rises(3, 100000, seen);
        start_ns = model_rise_ns;
        wait_model_rises(count, 20000 * count, seen);
        period_ns = seen ? (model_rise_ns - start_ns) / count : 0.0;
    endtask

    // Pulse the reset and release it between clock edges
    real release_ns = 0.0;

    task automatic reset_logic();
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        bench_drive = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        release_ns = $realtime;
        @(posedge clk);
    endtask

    // Follow a calibration from reset release to cal_done. The edges that the
    // logic can see start at the first clock edge after release.
    int code_rises[$];
    int done_rises;
    int done_cycles;
    real done_ns;

    task automatic follow_calibration(input int limit, input int stop_after_changes);
        int base;
        logic [5:0] last;
        int waited;

        base = rises;
        code_rises.delete();
        last = trim;
        waited = 0;
        done_rises = -1;
        done_cycles = -1;
        while (!cal_done && waited < limit) begin
            @(negedge clk);
            waited++;
            if (trim != last) begin
                code_rises.push_back(rises_at_edge - base);
                last = trim;
                if (stop_after_changes > 0 && code_rises.size() >= stop_after_changes) begin
                    return;
                end
            end
        end
        if (cal_done) begin
            done_rises = rises_at_edge - base;
            done_cycles = waited;
            done_ns = $realtime;
        end
    endtask

    // Warm-up and first trial take 12 edges, every later trial 6, and a
    // change at the end comes with cal_done
    function automatic bit sequence_ok();
        int expected;

        if (code_rises.size() == 0 || code_rises[0] != 12) begin
            return 1'b0;
        end
        expected = 12;
        foreach (code_rises[index]) begin
            if (code_rises[index] != expected && !(index == code_rises.size() - 1 && code_rises[index] == done_rises)) begin
                return 1'b0;
            end
            expected += 6;
        end
        return done_rises == 42 || done_rises == 48;
    endfunction

    function automatic string sequence_text();
        string text;

        text = "edges at code changes";
        foreach (code_rises[index]) begin
            text = $sformatf("%s %0d", text, code_rises[index]);
        end
        return $sformatf("%s, at cal_done %0d", text, done_rises);
    endfunction

    // Fit the untrimmed period as a / scale + b from two scales
    real fit_a;
    real fit_b;

    task automatic fit_scale();
        real at_full;
        real at_half;

        model.current_scale = 1.0;
        model_period(32, 1'b1, 4, at_full);
        model.current_scale = 0.5;
        model_period(32, 1'b1, 4, at_half);
        fit_a = at_half - at_full;
        fit_b = 2.0 * at_full - at_half;
        model.current_scale = 1.0;
        $display("logic_tb: code-32 reference period %0.2f ns at full current, %0.2f ns at half", at_full, at_half);
    endtask

    function automatic real scale_for(input real untrimmed_ns);
        return fit_a / (untrimmed_ns - fit_b);
    endfunction

    // Calibrate one untrimmed period and judge the code against the model
    int reference_code = -1;

    task automatic calibration_case(input real untrimmed_ns, input bit below, input bit above);
        string label;
        int code;
        real period_ns;
        real lower_ns;
        real upper_ns;
        real measured_ns;
        real error_pct;
        bit nearer;
        string text;

        label = $sformatf("%0.0fns", untrimmed_ns);
        model.current_scale = scale_for(untrimmed_ns);
        model_period(32, 1'b1, 4, measured_ns);
        $display("logic_tb: calibration from %0.1f ns at code 32 (current scale %0.4f)", measured_ns, model.current_scale);
        reset_logic();
        follow_calibration(100000, 0);
        code = int'(trim);
        check({"cal_done_", label}, cal_done === 1'b1,
              $sformatf("cal_done %b after %0d cycles, code %0d", cal_done, done_cycles, code));
        check({"cal_error_clear_", label}, cal_error === 1'b0, $sformatf("cal_error %b", cal_error));
        check({"trial_sequence_", label}, sequence_ok(), sequence_text());

        // Periods of the model at the chosen code and its neighbours
        model_period(code, 1'b1, 4, period_ns);
        lower_ns = -1.0;
        upper_ns = -1.0;
        if (code > 0) begin
            model_period(code - 1, 1'b1, 4, lower_ns);
        end
        if (code < 63) begin
            model_period(code + 1, 1'b1, 4, upper_ns);
        end
        error_pct = (period_ns / TARGET_NS - 1.0) * 100.0;

        // One count over four periods is 2.5 ns of period
        nearer = 1'b1;
        if (lower_ns > 0.0 && magnitude(period_ns - TARGET_NS) > magnitude(lower_ns - TARGET_NS) + CLOCK_NS / 4.0) begin
            nearer = 1'b0;
        end
        if (upper_ns > 0.0 && magnitude(period_ns - TARGET_NS) > magnitude(upper_ns - TARGET_NS) + CLOCK_NS / 4.0) begin
            nearer = 1'b0;
        end
        text = $sformatf("code %0d at %0.2f ns", code, period_ns);
        if (lower_ns > 0.0) begin
            text = $sformatf("%s, code %0d at %0.2f ns", text, code - 1, lower_ns);
        end
        if (upper_ns > 0.0) begin
            text = $sformatf("%s, code %0d at %0.2f ns", text, code + 1, upper_ns);
        end
        check({"nearer_code_", label}, nearer, text);

        if (!below && !above) begin
            check({"period_2pct_", label}, magnitude(error_pct) <= 2.0,
                  $sformatf("%0.2f ns at code %0d, %0.2f %%", period_ns, code, error_pct));
            check({"range_clear_", label}, cal_range === 1'b0,
                  $sformatf("cal_range %b at code %0d, %0.2f ns", cal_range, code, period_ns));
        end else begin
            check({"range_flag_", label}, cal_range === 1'b1,
                  $sformatf("cal_range %b at code %0d, %0.2f ns", cal_range, code, period_ns));
        end
        if (below) begin
            check({"code_0_reached_", label}, code == 0, $sformatf("code %0d", code));
        end
        if (above) begin
            check({"code_63_reached_", label}, code == 63, $sformatf("code %0d", code));
        end
        $display("logic_tb: %s ends at code %0d, %0.2f ns (%0.2f %%), cal_range %b, %0.2f us from reset release",
                 label, code, period_ns, error_pct, cal_range, done_cycles * CLOCK_NS / 1000.0);
    endtask

    // End a calibration on a silent osc and judge the time-out
    task automatic judge_timeout(input string label);
        real quiet_ns;
        int quiet_cycles;

        quiet_ns = last_rise_ns > release_ns ? last_rise_ns : release_ns;
        quiet_cycles = cal_done ? round_count((done_ns - quiet_ns) / CLOCK_NS) : -1;
        check({"timeout_", label}, cal_done === 1'b1 && quiet_cycles >= TIMEOUT && quiet_cycles <= TIMEOUT + 8,
              $sformatf("cal_done %b, %0d cycles after the last edge", cal_done, quiet_cycles));
        check({"timeout_flags_", label}, cal_error === 1'b1 && cal_range === 1'b0 && trim === 6'd32,
              $sformatf("cal_error %b, cal_range %b, code %0d", cal_error, cal_range, trim));
    endtask

    // Follow the measurement until a number of pairs or a cycle limit
    task automatic start_watching();
        change_rises.delete();
        change_sel.delete();
        pair_sensor.delete();
        pair_reference.delete();
        valid_faults = 0;
        atomic_faults = 0;
        watching = 1'b1;
    endtask

    task automatic wait_pairs(input int count, input int limit);
        int waited;

        waited = 0;
        while (pair_sensor.size() < count && waited < limit) begin
            @(negedge clk);
            waited++;
        end
    endtask

    // The sensor window spans 2 + 16 edges and the reference window 2 + 4.
    // A window cut by sense is not judged.
    function automatic bit discard_ok(input int first, input int judged);
        int span;

        for (int index = first; index < judged; index++) begin
            span = change_rises[index + 1] - change_rises[index];
            if (span != (change_sel[index] == 0 ? 18 : 6)) begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    function automatic string discard_text(input int judged);
        string text;
        string side;

        text = "edges per window";
        for (int index = 0; index < judged; index++) begin
            side = change_sel[index] == 0 ? "sensor" : "reference";
            text = $sformatf("%s %s %0d", text, side, change_rises[index + 1] - change_rises[index]);
        end
        return text;
    endfunction

    // Judge every pair against settled periods of the model. A count of a
    // window T lies less than one count from T / 10 ns.
    task automatic judge_pairs(input string label, input real sensor_ns, input real reference_ns);
        real sensor_expected;
        real reference_expected;
        real worst_sensor;
        real worst_reference;
        string text;

        sensor_expected = 16.0 * sensor_ns / CLOCK_NS;
        reference_expected = 4.0 * reference_ns / CLOCK_NS;
        worst_sensor = 0.0;
        worst_reference = 0.0;
        text = "";
        foreach (pair_sensor[index]) begin
            if (magnitude(pair_sensor[index] - sensor_expected) > worst_sensor) begin
                worst_sensor = magnitude(pair_sensor[index] - sensor_expected);
            end
            if (magnitude(pair_reference[index] - reference_expected) > worst_reference) begin
                worst_reference = magnitude(pair_reference[index] - reference_expected);
            end
            text = $sformatf("%s %0d/%0d", text, pair_sensor[index], pair_reference[index]);
        end
        check({"pairs_presented_", label}, pair_sensor.size() >= 3, $sformatf("%0d pairs:%s", pair_sensor.size(), text));
        check({"sensor_count_", label}, pair_sensor.size() > 0 && worst_sensor < 1.0,
              $sformatf("sensor counts against %0.2f (16 x %0.3f ns), worst %0.2f counts", sensor_expected, sensor_ns, worst_sensor));
        check({"reference_count_", label}, pair_sensor.size() > 0 && worst_reference < 1.0,
              $sformatf("reference counts against %0.2f (4 x %0.3f ns), worst %0.2f counts", reference_expected, reference_ns, worst_reference));
    endtask

    // Calibrate at full current, then measure one sensor. With early set,
    // sense rises just before a rising edge of osc, so that the edge reaches
    // the logic after the selection has changed.
    task automatic measurement_case(input real sensor_pf, input bit early);
        string label;
        real sensor_ns;
        real reference_ns;
        int judged;
        int first_pairs;
        bit seen;

        label = $sformatf("%0.0fpF", sensor_pf);
        model.current_scale = 1.0;
        model.sensor_farad = sensor_pf * 1e-12;
        reset_logic();
        follow_calibration(100000, 0);
        check({"measure_cal_done_", label}, cal_done === 1'b1 && cal_error === 1'b0,
              $sformatf("cal_done %b, cal_error %b, code %0d", cal_done, cal_error, trim));
        if (reference_code < 0) begin
            reference_code = int'(trim);
        end

        // Settled periods at the held code
        model_period(int'(trim), 1'b0, 16, sensor_ns);
        model_period(int'(trim), 1'b1, 4, reference_ns);
        bench_drive = 1'b0;
        $display("logic_tb: %s sensor at code %0d: %0.3f ns, reference %0.3f ns", label, trim, sensor_ns, reference_ns);
        check({"valid_low_before_sense_", label}, valid === 1'b0 && sel_ref === 1'b1,
              $sformatf("valid %b, sel_ref %b", valid, sel_ref));

        // Raise sense and take three pairs
        start_watching();
        if (early) begin
            wait_model_rises(1, 2000, seen);
            #(model_rise_ns + reference_ns - 12.0 - $realtime);
        end else begin
            #(1234.5);
        end
        sense = 1'b1;
        wait_pairs(3, round_count(4.0 * (18.0 * sensor_ns + 6.0 * reference_ns) / CLOCK_NS));
        first_pairs = pair_sensor.size();

        // Drop sense inside a sensor window, and raise it again
        wait (sel_ref === 1'b0);
        #(3.0 * sensor_ns + 3.3);
        sense = 1'b0;
        repeat (4) @(negedge clk);
        check({"sense_fall_", label}, sel_ref === 1'b1 && valid === 1'b0,
              $sformatf("4 cycles after sense falls: sel_ref %b, valid %b", sel_ref, valid));
        #(777.7);
        sense = 1'b1;
        wait_pairs(first_pairs + 1, round_count(2.0 * (18.0 * sensor_ns + 6.0 * reference_ns) / CLOCK_NS));

        // Judge every window that a pair ended
        judged = 0;
        for (int index = 0; index + 1 < change_rises.size(); index++) begin
            judged = index + 1;
        end
        judge_pairs(label, sensor_ns, reference_ns);
        check({"discard_", label}, judged >= first_pairs * 2 + 4 && discard_ok(0, first_pairs * 2) && discard_ok(first_pairs * 2 + 2, judged),
              {discard_text(judged), $sformatf(" (window %0d cut by sense, %0d idle)", first_pairs * 2, first_pairs * 2 + 1)});
        check({"valid_", label}, valid_faults == 0 && valid === 1'b1,
              $sformatf("%0d valid faults, valid %b at the end", valid_faults, valid));
        check({"pair_loaded_together_", label}, atomic_faults == 0, $sformatf("%0d counts changed outside a pair", atomic_faults));
        watching = 1'b0;
        sense = 1'b0;
    endtask

    // Run the cases
    initial begin : cases
        real sensor_ns;
        real reference_ns;
        real slow_ns;
        int first_count;
        bit seen;

        model.step_ns = 0.2;
        rst_n = 1'b0;
        #1000;
        fit_scale();

        // Calibration across the capture range and beyond both ends. The
        // range ends near 260 ns (400 ns at code 0) and 535 ns (400 ns at
        // code 63), so 262 and 533 ns lie just inside.
        $display("logic_tb: calibration sweep");
        calibration_case(230.0, 1'b1, 1'b0);
        calibration_case(262.0, 1'b0, 1'b0);
        calibration_case(270.0, 1'b0, 1'b0);
        calibration_case(300.0, 1'b0, 1'b0);
        calibration_case(350.0, 1'b0, 1'b0);
        calibration_case(385.0, 1'b0, 1'b0);
        calibration_case(420.0, 1'b0, 1'b0);
        calibration_case(480.0, 1'b0, 1'b0);
        calibration_case(530.0, 1'b0, 1'b0);
        calibration_case(533.0, 1'b0, 1'b0);
        calibration_case(600.0, 1'b0, 1'b1);

        // Measurement of a 2 pF and a 12 pF sensor
        $display("logic_tb: measurement");
        measurement_case(2.0, 1'b0);
        measurement_case(12.0, 1'b1);

        // Reset in mid-calibration
        $display("logic_tb: reset in mid-calibration");
        model.current_scale = 1.0;
        reset_logic();
        follow_calibration(100000, 3);
        wait_model_rises(2, 2000, seen);
        #(3.7);
        rst_n = 1'b0;
        #(42.0);
        check("reset_mid_calibration_outputs",
              trim === 6'd32 && sel_ref === 1'b1 && cal_done === 1'b0 && cal_error === 1'b0 && cal_range === 1'b0
              && sensor_count === 16'd0 && reference_count === 16'd0 && valid === 1'b0,
              $sformatf("during reset: code %0d, sel_ref %b, cal_done %b, cal_error %b, cal_range %b, counts %0d/%0d, valid %b",
                        trim, sel_ref, cal_done, cal_error, cal_range, sensor_count, reference_count, valid));
        @(negedge clk);
        rst_n = 1'b1;
        release_ns = $realtime;
        @(posedge clk);
        follow_calibration(100000, 0);
        check("reset_mid_calibration_sequence", sequence_ok(), sequence_text());
        check("reset_mid_calibration_code", cal_done === 1'b1 && cal_error === 1'b0 && cal_range === 1'b0 && int'(trim) == reference_code,
              $sformatf("code %0d against %0d without the reset, cal_error %b, cal_range %b", trim, reference_code, cal_error, cal_range));

        // Reset while a sensor is measured
        model.sensor_farad = 12e-12;
        sense = 1'b1;
        wait (valid === 1'b1);
        #(2345.6);
        rst_n = 1'b0;
        #(1.5);
        check("reset_mid_measurement_outputs",
              trim === 6'd32 && sel_ref === 1'b1 && cal_done === 1'b0 && sensor_count === 16'd0
              && reference_count === 16'd0 && valid === 1'b0,
              $sformatf("during reset: code %0d, sel_ref %b, cal_done %b, counts %0d/%0d, valid %b",
                        trim, sel_ref, cal_done, sensor_count, reference_count, valid));
        sense = 1'b0;

        // Repair cases, which only need the logic's sequence
        $display("logic_tb: repair cases");
        model.step_ns = 1.0;
        osc_mode = 1;
        reset_logic();
        follow_calibration(3 * TIMEOUT, 0);
        judge_timeout("osc_held_low");

        osc_mode = 2;
        reset_logic();
        follow_calibration(3 * TIMEOUT, 0);
        judge_timeout("osc_held_high");
        osc_mode = 0;

        reset_logic();
        follow_calibration(100000, 2);
        wait_model_rises(3, 2000, seen);
        #(123.4);
        bias_on = 1'b0;
        $display("logic_tb: bias off at code %0d", trim);
        follow_calibration(3 * TIMEOUT, 0);
        judge_timeout("osc_stops_mid_trial");

        rst_n = 1'b0;
        #(5000.0);
        reset_logic();
        follow_calibration(3 * TIMEOUT, 0);
        judge_timeout("bias_off_past_reset");
        bias_on = 1'b1;

        // Time-out of a measurement on a silent osc, and the recovery
        $display("logic_tb: osc silent during a measurement");
        model.current_scale = 1.0;
        model.sensor_farad = 12e-12;
        reset_logic();
        follow_calibration(100000, 0);
        model_period(int'(trim), 1'b0, 16, sensor_ns);
        model_period(int'(trim), 1'b1, 4, reference_ns);
        bench_drive = 1'b0;
        start_watching();
        sense = 1'b1;
        wait_pairs(1, 10000);
        wait (sel_ref === 1'b0);
        #(2000.0);
        osc_mode = 1;
        model.step_ns = 5.0;
        wait_pairs(2, 3 * 65536);
        check("measure_silent_saturates",
              pair_sensor.size() == 2 && pair_sensor[1] == 65535 && pair_reference[1] == 65535 && valid === 1'b1,
              $sformatf("pair %0d/%0d, valid %b", pair_sensor.size() == 2 ? pair_sensor[1] : -1,
                        pair_sensor.size() == 2 ? pair_reference[1] : -1, valid));
        osc_mode = 0;
        model.step_ns = 0.2;
        wait_pairs(4, 10000);
        first_count = pair_sensor.size();
        check("measure_recovers", first_count == 4
              && magnitude(pair_sensor[3] - 16.0 * sensor_ns / CLOCK_NS) < 1.0
              && magnitude(pair_reference[3] - 4.0 * reference_ns / CLOCK_NS) < 1.0,
              $sformatf("pair %0d/%0d against %0.1f/%0.1f", first_count == 4 ? pair_sensor[3] : -1,
                        first_count == 4 ? pair_reference[3] : -1, 16.0 * sensor_ns / CLOCK_NS, 4.0 * reference_ns / CLOCK_NS));
        check("measure_silent_valid", valid_faults == 0 && atomic_faults == 0,
              $sformatf("%0d valid faults, %0d counts changed outside a pair", valid_faults, atomic_faults));
        watching = 1'b0;
        sense = 1'b0;

        // Saturation of both counters on a very slow oscillator. At about
        // 12.5 us a period, four periods overflow the calibration count; the
        // 25 pF sensor then takes about 48 us a period at code 63, so 16 of
        // them overflow the measurement count.
        $display("logic_tb: very slow oscillator");
        model.step_ns = 1.0;
        model.current_scale = scale_for(12500.0);
        model.sensor_farad = 25e-12;
        model_period(32, 1'b1, 4, slow_ns);
        reset_logic();
        follow_calibration(100000, 1);
        check("cal_count_saturates", dut.calibration.count == 12'hFFF && 4.0 * slow_ns / CLOCK_NS > 4095.0,
              $sformatf("count %0d after four periods of %0.1f ns (%0.0f cycles)",
                        dut.calibration.count, slow_ns, 4.0 * slow_ns / CLOCK_NS));
        follow_calibration(300000, 0);
        check("slow_code_63", cal_done === 1'b1 && trim === 6'd63 && cal_range === 1'b1 && cal_error === 1'b0,
              $sformatf("cal_done %b, code %0d, cal_range %b, cal_error %b", cal_done, trim, cal_range, cal_error));
        model_period(63, 1'b0, 1, sensor_ns);
        model_period(63, 1'b1, 4, reference_ns);
        bench_drive = 1'b0;
        start_watching();
        sense = 1'b1;
        wait_pairs(1, 3 * 65536);
        check("sensor_count_saturates", pair_sensor.size() == 1 && pair_sensor[0] == 65535 && 16.0 * sensor_ns / CLOCK_NS > 65535.0,
              $sformatf("sensor count %0d for 16 periods of %0.1f ns (%0.0f cycles)",
                        pair_sensor.size() == 1 ? pair_sensor[0] : -1, sensor_ns, 16.0 * sensor_ns / CLOCK_NS));
        check("slow_reference_count", pair_sensor.size() == 1 && magnitude(pair_reference[0] - 4.0 * reference_ns / CLOCK_NS) < 1.0,
              $sformatf("reference count %0d against %0.1f", pair_sensor.size() == 1 ? pair_reference[0] : -1, 4.0 * reference_ns / CLOCK_NS));
        watching = 1'b0;
        sense = 1'b0;

        $display("logic_tb done: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
