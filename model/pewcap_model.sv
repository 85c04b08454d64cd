// Pewcap oscillator model

`timescale 1ns / 1ps

module pewcap_model (
    input  logic       bias_on,
    input  logic [5:0] trim,
    input  logic       sel_ref,
    output logic       osc
);

    // Sensor, set by the testbench
    real sensor_farad = 12e-12;
    real sensor_ohm = 1e3;
    real pin_farad = 2e-12;

    // Scales the currents, so a testbench can move the untrimmed period
    real current_scale = 1.0;

    // Block parameters, read by load_parameters
    real upper_volt = 0.5;
    real lower_volt = 0.3;
    real internal_farad = 0.3e-12;
    real reference_farad = 5.0e-12;
    real ron_reference[2] = '{800.0, 800.0};
    real ron_sensor[2] = '{800.0, 800.0};
    real charge_amp[64][2];
    real discharge_amp[64][2];
    int code_points[64];

    // Tables against the node slope in V/us: the comparator's delay in ns,
    // and the charge in C that a reversal moves beyond it
    localparam int DELAY = 0;
    localparam int REVERSAL = 1;
    real table_slope[2][8];
    real table_rise[2][8];
    real table_fall[2][8];
    int table_points[2] = '{0, 0};
    real step_ns = 0.05;

    // Ladder state: node, reference plate, sensor pin and sensor plate
    real node_volt = 0.0;
    real reference_volt = 0.0;
    real pin_volt = 0.0;
    real plate_volt = 0.0;

    // Comparator state and the pending reversal
    logic charging = 1'b1;
    real flip_at = -1.0;
    real flip_slope = 0.0;
    real now_ns = 0.0;
    real last_edge_ns = 0.0;
    int edges = 0;
    logic loaded = 1'b0;

    assign osc = !charging;

    // Default currents, so the model runs before any file is read. A file
    // read at time 0 may come first, and then the defaults stay out.
    initial begin
        if (!loaded) begin
            for (int code = 0; code < 64; code++) begin
                for (int side = 0; side < 2; side++) begin
                    charge_amp[code][side] = 5.5e-6 * (0.65 + 0.7 * code / 63.0);
                    discharge_amp[code][side] = charge_amp[code][side];
                end
            end
            add_point(DELAY, 1.0, 5.0, 5.0);
            add_point(REVERSAL, 1.0, 0.0, 0.0);
        end
    end

    // Read "name value" lines; tables take "name index value"
    task load_parameters(input string path);
        int file;
        int found;
        string name;
        string line;
        int index;
        int side;
        int currents;
        real value;
        real slope;
        real rise;
        real fall;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("Error: model: cannot open %s", path);
            $finish(1);
        end
        table_points = '{0, 0};
        currents = 0;
        for (int code = 0; code < 64; code++) begin
            code_points[code] = 0;
        end
        loaded = 1'b1;
        while (!$feof(file)) begin
            found = $fgets(line, file);
            if (found == 0 || line.len() < 2 || line[0] == "#") begin
                continue;
            end
            found = $sscanf(line, "%s", name);
            if (name == "upper_volt") begin
                found = $sscanf(line, "%s %g", name, upper_volt);
            end else if (name == "lower_volt") begin
                found = $sscanf(line, "%s %g", name, lower_volt);
            end else if (name == "internal_farad") begin
                found = $sscanf(line, "%s %g", name, internal_farad);
            end else if (name == "reference_farad") begin
                found = $sscanf(line, "%s %g", name, reference_farad);
            end else if (name == "ron_reference") begin
                found = $sscanf(line, "%s %d %g", name, side, value);
                ron_reference[side] = value;
            end else if (name == "ron_sensor") begin
                found = $sscanf(line, "%s %d %g", name, side, value);
                ron_sensor[side] = value;
            end else if (name == "charge_amp") begin
                found = $sscanf(line, "%s %d %d %g", name, index, side, value);
                charge_amp[index][side] = value;
                code_points[index]++;
                currents++;
            end else if (name == "discharge_amp") begin
                found = $sscanf(line, "%s %d %d %g", name, index, side, value);
                discharge_amp[index][side] = value;
                code_points[index]++;
                currents++;
            end else if (name == "delay") begin
                found = $sscanf(line, "%s %g %g %g", name, slope, rise, fall);
                add_point(DELAY, slope, rise, fall);
            end else if (name == "reversal") begin
                found = $sscanf(line, "%s %g %g %g", name, slope, rise, fall);
                add_point(REVERSAL, slope, rise, fall);
            end else begin
                $display("Error: model: unknown parameter %s in %s", name, path);
                $finish(1);
            end
        end
        $fclose(file);
        // A file holds all four currents of every code it names. The sign-off
        // run measures code 32 alone, and the records need all 64.
        for (int code = 0; code < 64; code++) begin
            if (code_points[code] != 0 && code_points[code] != 4) begin
                $display("Error: model: %0d of the four currents of code %0d in %s", code_points[code], code, path);
                $finish(1);
            end
        end
        if (currents == 0) begin
            $display("Error: model: no currents in %s", path);
            $finish(1);
        end
        if (table_points[DELAY] < 2 || table_points[REVERSAL] < 2) begin
            $display("Error: model: fewer than two delay or reversal points in %s", path);
            $finish(1);
        end
    endtask

    task add_point(input int kind, input real slope, input real rise, input real fall);
        if (table_points[kind] == 8) begin
            $display("Error: model: more than eight points in a table");
            $finish(1);
        end
        table_slope[kind][table_points[kind]] = slope;
        table_rise[kind][table_points[kind]] = rise;
        table_fall[kind][table_points[kind]] = fall;
        table_points[kind]++;
    endtask

    // Interpolate linearly in the node voltage between the two thresholds.
    // Outside the window the value is held, because a resistance taken on
    // further falls below zero on the way up from 0 V.
    function automatic real between(input real at_lower, input real at_upper, input real volt);
        real share;

        share = (volt - lower_volt) / (upper_volt - lower_volt);
        share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
        return at_lower + (at_upper - at_lower) * share;
    endfunction

    // Interpolate a table in the slope, held at its ends
    function automatic real table_at(input int kind, input real slope, input logic rising);
        int last;
        real share;

        last = table_points[kind] - 1;
        if (slope <= table_slope[kind][0]) begin
            return rising ? table_rise[kind][0] : table_fall[kind][0];
        end
        for (int point = 0; point < last; point++) begin
            if (slope < table_slope[kind][point + 1]) begin
                share = (slope - table_slope[kind][point])
                      / (table_slope[kind][point + 1] - table_slope[kind][point]);
                return rising ? table_rise[kind][point] + share * (table_rise[kind][point + 1] - table_rise[kind][point])
                              : table_fall[kind][point] + share * (table_fall[kind][point + 1] - table_fall[kind][point]);
            end
        end
        return rising ? table_rise[kind][last] : table_fall[kind][last];
    endfunction

    // Steered current into the node
    function automatic real node_current(input real volt);
        if (!bias_on) begin
            return 0.0;
        end
        if (loaded && code_points[trim] != 4) begin
            $display("Error: model: no currents of code %0d were read", trim);
            $finish(1);
        end
        if (charging) begin
            return current_scale * between(charge_amp[trim][0], charge_amp[trim][1], volt);
        end
        return -current_scale * between(discharge_amp[trim][0], discharge_amp[trim][1], volt);
    endfunction

    // Step the ladder by backward Euler, solved as a tridiagonal system
    task automatic step_ladder(input real dt);
        real current;
        real g_on;
        real g_series;
        real c0;
        real c1;
        real c2;
        real a00;
        real a01;
        real a11;
        real a12;
        real a22;
        real b0;
        real b1;
        real b2;
        real m;

        current = node_current(node_volt);
        c0 = internal_farad / dt;
        if (sel_ref) begin
            g_on = 1.0 / between(ron_reference[0], ron_reference[1], node_volt);
            c1 = reference_farad / dt;
            a00 = c0 + g_on;
            a01 = -g_on;
            a11 = c1 + g_on;
            b0 = c0 * node_volt + current;
            b1 = c1 * reference_volt;
            m = a01 / a11;
            node_volt = (b0 - m * b1) / (a00 - m * a01);
            reference_volt = (b1 - a01 * node_volt) / a11;
        end else begin
            g_on = 1.0 / between(ron_sensor[0], ron_sensor[1], node_volt);
            g_series = 1.0 / sensor_ohm;
            c1 = pin_farad / dt;
            c2 = sensor_farad / dt;
            a00 = c0 + g_on;
            a01 = -g_on;
            a11 = c1 + g_on + g_series;
            a12 = -g_series;
            a22 = c2 + g_series;
            b0 = c0 * node_volt + current;
            b1 = c1 * pin_volt;
            b2 = c2 * plate_volt;

            // Eliminate the plate, then the pin
            a11 = a11 - a12 * a12 / a22;
            b1 = b1 - a12 * b2 / a22;
            m = a01 / a11;
            node_volt = (b0 - m * b1) / (a00 - m * a01);
            pin_volt = (b1 - a01 * node_volt) / a11;
            plate_volt = (b2 - a12 * pin_volt) / a22;
        end
    endtask

    // Run the ladder and the comparator on a fixed step
    initial begin : run
        real previous;
        real slope;
        real crossed;
        real dt;

        forever begin
            // End the step on a pending reversal, to the picosecond
            dt = step_ns;
            if (flip_at >= 0.0 && flip_at - now_ns < dt) begin
                dt = flip_at - now_ns < 0.001 ? 0.001 : flip_at - now_ns;
            end
            #(dt);
            now_ns = $realtime;
            previous = node_volt;
            step_ladder(dt * 1e-9);

            // Reverse the current once the delay has passed
            // and put the charge of the reversal on the node
            if (flip_at >= 0.0 && now_ns >= flip_at - 0.0005 && bias_on) begin
                node_volt += table_at(REVERSAL, flip_slope, charging) / internal_farad;
                charging = !charging;
                flip_at = -1.0;
                edges++;
                last_edge_ns = now_ns;
            end

            // Start the delay once the node is past a threshold. The node
            // can start past one after a change of capacitor, so the
            // comparator acts on the level, not on a crossing.
            slope = (node_volt - previous) / dt * 1e3;
            if (flip_at < 0.0 && charging && node_volt >= upper_volt) begin
                crossed = previous < upper_volt ? now_ns - dt * (node_volt - upper_volt) / (node_volt - previous) : now_ns;
                flip_slope = slope;
                flip_at = crossed + table_at(DELAY, slope, 1'b1);
            end else if (flip_at < 0.0 && !charging && node_volt <= lower_volt) begin
                crossed = previous > lower_volt ? now_ns - dt * (lower_volt - node_volt) / (previous - node_volt) : now_ns;
                flip_slope = -slope;
                flip_at = crossed + table_at(DELAY, -slope, 1'b0);
            end
        end
    end

endmodule
