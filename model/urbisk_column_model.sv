`timescale 1ns / 1ps
`default_nettype none

module urbisk_column_model (
    input  wire logic        power_down,
    input  wire logic        standby,
    input  wire logic        reset,
    input  wire logic        sample,
    input  wire logic [15:0] sel,
    input  wire logic [15:0] rge_b,
    input  wire logic [15:0] rge,
    input  real              photocurrent [16],
    output real              out
);

    localparam int  ROWS = 16;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real PI = 3.14159265358979;

    // the reset noise integral, from the record's length up
    localparam real LOWEST_FREQUENCY = 1.0;
    localparam real HIGHEST_FREQUENCY = 1.0e10;
    localparam int  POINTS_PER_DECADE = 40;

    // $dist_normal draws integers, so draw in millionths
    localparam int NORMAL_SCALE = 1000000;

    // the rge delay cell of the column netlist
    localparam realtime STEP_DELAY = 1.0;

    integer violations = 0;

    // parameters of one corner, all from block runs
    real temperature_k;
    real level_dark_v, level_full_v;
    real current_dark_a, current_full_a;
    real dark_current_a;
    real follower_gain, follower_offset_v;
    real c_sum_f, c_gs2_f, c_f_f, c_rg_f, c_load_f, c_hold_f;
    real gm_s, g_out_dark_s, g_out_full_s, gm1_dark_s, gm1_full_s, slope_factor;
    real s_i_dark, s_i_full;
    real ota_white_v2, ota_flicker_v2;
    real follower_white_v2, follower_flicker_v2;
    real rg_step_v;
    real buffer_gain, buffer_offset_v;

    // quantities the equations share
    real kt;
    real c_conversion_f;
    real integrator_rate;
    real diode_step_v;
    real rg_ktc_electrons;
    real hold_ktc_v;

    // pixel state
    real diode_v [ROWS];
    real stored_noise_e [ROWS];
    real reset_noise_e [ROWS];
    real noise_current_a [ROWS];
    realtime updated [ROWS];
    bit  loop_closed [ROWS];

    real hold_v;
    integer seed = 1;
    integer record = 0;
    integer frame = 0;
    integer read_row;

    task automatic read_parameters();
        string path;
        // Icarus reads %s into a vector, not into a string
        logic [8*40-1:0] name;
        real value;
        integer file;
        integer count;
        integer found;
        if (!$value$plusargs("model_parameters=%s", path)) begin
            $fatal(1, "urbisk_column_model: no +model_parameters=PATH");
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "urbisk_column_model: cannot open %s", path);
        end
        found = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) begin
                if (!$feof(file)) $fatal(1, "urbisk_column_model: unreadable line in %s", path);
            end else begin
                found = found + 1;
                case (name)
                    "temperature_k":       temperature_k = value;
                    "level_dark_v":        level_dark_v = value;
                    "level_full_v":        level_full_v = value;
                    "current_dark_a":      current_dark_a = value;
                    "current_full_a":      current_full_a = value;
                    "dark_current_a":      dark_current_a = value;
                    "follower_gain":       follower_gain = value;
                    "follower_offset_v":   follower_offset_v = value;
                    "c_sum_f":             c_sum_f = value;
                    "c_gs2_f":             c_gs2_f = value;
                    "c_f_f":               c_f_f = value;
                    "c_rg_f":              c_rg_f = value;
                    "c_load_f":            c_load_f = value;
                    "c_hold_f":            c_hold_f = value;
                    "gm_s":                gm_s = value;
                    "g_out_dark_s":        g_out_dark_s = value;
                    "g_out_full_s":        g_out_full_s = value;
                    "gm1_dark_s":          gm1_dark_s = value;
                    "gm1_full_s":          gm1_full_s = value;
                    "slope_factor":        slope_factor = value;
                    "s_i_dark":            s_i_dark = value;
                    "s_i_full":            s_i_full = value;
                    "ota_white_v2":        ota_white_v2 = value;
                    "ota_flicker_v2":      ota_flicker_v2 = value;
                    "follower_white_v2":   follower_white_v2 = value;
                    "follower_flicker_v2": follower_flicker_v2 = value;
                    "rg_step_v":           rg_step_v = value;
                    "buffer_gain":         buffer_gain = value;
                    "buffer_offset_v":     buffer_offset_v = value;
                    default: $fatal(1, "urbisk_column_model: unknown parameter %0s", name);
                endcase
            end
        end
        $fclose(file);
        if (found != 29) begin
            $fatal(1, "urbisk_column_model: %0d of 29 parameters in %s", found, path);
        end
    endtask

    // settled M1 current of a pixel, photocurrent and dark current
    function automatic real settled_current(input int k);
        return photocurrent[k] + dark_current_a;
    endfunction

    // M1 quantities between the dark and full-scale runs, linear in the
    // settled current as in weak inversion
    // Where the overshoot leaves M1 off at the end of reset at both points,
    // the two runs share one point, and every pixel takes it.
    function automatic real between(input real current, input real at_dark, input real at_full);
        if (current_full_a - current_dark_a <= 1.0e-3 * current_dark_a) return at_dark;
        return at_dark + (at_full - at_dark) * (current - current_dark_a) / (current_full_a - current_dark_a);
    endfunction

    function automatic real closed_loop_level(input int k);
        return between(settled_current(k), level_dark_v, level_full_v);
    endfunction

    // Reset noise in electrons at a settled current. The OTA integrates the
    // column error onto C_L at the rate a = gm A_sf / C_L, with its output
    // conductance as the pole w_o = g_out / C_L, and acts on the photodiode
    // through C_f and through gm1 of M1, so
    //   v_d / (v_n / A_sf) = a (s C_f + gm1) / D(s)
    //   v_d / i_n          = (s + w_o) / D(s)
    //   D(s) = (s C_sum + n gm1)(s + w_o) + a (s C_f + gm1).
    // The stored charge is v(diode) - k v(follower). A source at the OTA side
    // or in M1 moves the follower with the photodiode and is referred to
    // electrons by C_sum - A_sf C_gs2. A source on the follower side (M2, the
    // select switch, the sink) is cancelled at the follower by the loop, so
    // it is referred by C_sum. M4 leaves kT/C of rg, coupled through C_f.
    function automatic real reset_noise_electrons(input real current);
        real gm1;
        real s_i;
        real output_pole;
        real frequency;
        real next_frequency;
        real omega;
        real denominator;
        real voltage_gain2;
        real current_gain2;
        real density;
        real total;
        real step;
        gm1 = between(current, gm1_dark_s, gm1_full_s);
        s_i = between(current, s_i_dark, s_i_full);
        output_pole = between(current, g_out_dark_s, g_out_full_s) / c_load_f;
        step = 10.0 ** (1.0 / POINTS_PER_DECADE);
        total = 0.0;
        frequency = LOWEST_FREQUENCY;
        while (frequency < HIGHEST_FREQUENCY) begin
            next_frequency = frequency * step;
            omega = 2.0 * PI * frequency * $sqrt(step);
            denominator = (slope_factor * gm1 * output_pole + integrator_rate * gm1 - omega ** 2 * c_sum_f) ** 2
                          + (omega * (c_sum_f * output_pole + slope_factor * gm1 + integrator_rate * c_f_f)) ** 2;
            voltage_gain2 = integrator_rate ** 2 * (gm1 ** 2 + (omega * c_f_f) ** 2) / denominator;
            current_gain2 = (omega ** 2 + output_pole ** 2) / denominator;
            density = ((ota_white_v2 + ota_flicker_v2 / (frequency * $sqrt(step))) * c_conversion_f ** 2
                       + (follower_white_v2 + follower_flicker_v2 / (frequency * $sqrt(step))) * c_sum_f ** 2)
                      * voltage_gain2 / follower_gain ** 2
                      + s_i * c_conversion_f ** 2 * current_gain2;
            total = total + density * (next_frequency - frequency);
            frequency = next_frequency;
        end
        return $sqrt(total / CHARGE ** 2 + rg_ktc_electrons ** 2);
    endfunction

    function automatic real standard_normal();
        return real'($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
    endfunction

    // exposure since the last update, the photodiode floored at ground
    task automatic expose(input int k);
        diode_v[k] = diode_v[k] - settled_current(k) * ($realtime - updated[k]) * 1.0e-9 / c_sum_f;
        if (diode_v[k] < 0.0) diode_v[k] = 0.0;
        updated[k] = $realtime;
    endtask

    function automatic real column_v(input int k);
        return follower_gain * diode_v[k] + follower_offset_v;
    endfunction

    initial begin
        string record_path;
        read_parameters();
        void'($value$plusargs("model_seed=%d", seed));
        if ($value$plusargs("model_record=%s", record_path)) begin
            record = $fopen(record_path, "w");
            if (record == 0) $fatal(1, "urbisk_column_model: cannot write %s", record_path);
            $fdisplay(record, "frame,row,photocurrent_a,reset_noise_e,diode_v,out_v");
        end

        kt = BOLTZMANN * temperature_k;
        c_conversion_f = c_sum_f - follower_gain * c_gs2_f;
        integrator_rate = gm_s * follower_gain / c_load_f;
        diode_step_v = c_f_f / c_sum_f * rg_step_v;
        rg_ktc_electrons = c_conversion_f / c_sum_f * c_f_f * $sqrt(kt / c_rg_f) / CHARGE;
        hold_ktc_v = $sqrt(kt / c_hold_f);

        for (int k = 0; k < ROWS; k++) begin
            diode_v[k] = 0.0;
            stored_noise_e[k] = 0.0;
            reset_noise_e[k] = 0.0;
            noise_current_a[k] = -1.0;
            updated[k] = 0.0;
            loop_closed[k] = 1'b0;
        end
        hold_v = follower_offset_v;
        out = buffer_gain * hold_v + buffer_offset_v;
    end

    final begin
        if (record != 0) $fclose(record);
    end

    // protocol checks
    task automatic violation(input string what);
        violations = violations + 1;
        $display("urbisk_column_model: %0.3f ns: %s", $realtime, what);
    endtask

    always @(sel) begin
        #0;
        if ($countones(sel) > 1) violation("more than one row selected");
    end

    always @(reset or sample or power_down) begin
        #0;
        if (reset && sample) violation("sample and reset high together");
        if (power_down && (reset || sample)) violation("reset or sample high in power-down");
        if (sample && sel == '0) violation("sample high with no row selected");
    end

    // standby parks every rg, so a loop left closed does not store a level
    always @(posedge standby) begin
        for (int k = 0; k < ROWS; k++) loop_closed[k] = 1'b0;
    end

    // reset loop, one pixel at a time
    for (genvar k = 0; k < ROWS; k++) begin : pixel
        always @(negedge rge_b[k]) begin
            #0;
            if (!standby) begin
                if (!reset) violation($sformatf("rge_b[%0d] low outside reset", k));
                if (!sel[k]) violation($sformatf("rge_b[%0d] low with row %0d not selected", k, k));
                expose(k);
                loop_closed[k] = 1'b1;
                // the integral is slow, so it is taken again only for a new photocurrent
                if (settled_current(k) != noise_current_a[k]) begin
                    noise_current_a[k] = settled_current(k);
                    reset_noise_e[k] = reset_noise_electrons(noise_current_a[k]);
                end
            end
        end

        // M4 opens and the loop leaves the photodiode at its level plus the
        // reset noise, as the read will see it. Wait out the edge's other
        // updates first, so that a reset falling at the same edge is seen.
        always @(posedge rge_b[k]) begin
            #0;
            if (loop_closed[k]) begin
                if (!reset) violation($sformatf("rge_b[%0d] rose after reset fell", k));
                stored_noise_e[k] = reset_noise_e[k] * standard_normal();
                diode_v[k] = closed_loop_level(k) + stored_noise_e[k] * CHARGE / c_conversion_f;
                updated[k] = $realtime;
                loop_closed[k] = 1'b0;
            end
        end

        // the rg step through C_s, one delay cell after the edge
        always @(negedge rge[k]) begin
            #(STEP_DELAY);
            if (!rge_b[k]) violation($sformatf("rge[%0d] fell while M4 was on", k));
            expose(k);
            diode_v[k] = diode_v[k] + diode_step_v;
        end
    end

    // sample and hold, and the output follower
    always @(negedge sample) begin
        read_row = -1;
        for (int k = 0; k < ROWS; k++) begin
            if (sel[k]) read_row = k;
        end
        if (read_row >= 0) begin
            expose(read_row);
            hold_v = column_v(read_row) + hold_ktc_v * standard_normal();
            out = buffer_gain * hold_v + buffer_offset_v;
            if (read_row == 0) frame = frame + 1;
            if (record != 0) begin
                $fdisplay(record, "%0d,%0d,%.6e,%.6e,%.9f,%.9f", frame, read_row,
                          photocurrent[read_row], stored_noise_e[read_row], diode_v[read_row], out);
            end
        end
    end

endmodule

`default_nettype wire
