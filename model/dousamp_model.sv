// Dousamp real-number model

`timescale 1ns / 1ps

module dousamp_model (
    input  logic clk,
    input  logic enable,
    input  logic precharge,
    input  logic range,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real STEP_NS = 1.0;
    localparam int MAX_LEVELS = 32;
    localparam int MAX_ORDER = 7;

    // Parameters from the +params file
    string path;
    string names[$];
    real values[$];

    real temperature_c;
    real vcm;
    real source_ohm;
    real c_sample;
    int levels;
    real switch_level[MAX_LEVELS];
    real ron_p[MAX_LEVELS];
    real ron_n[MAX_LEVELS];

    // Index 0 is the 10 MS/s range (range = 0), index 1 the 2.5 MS/s range
    real bias_start_ns[2];
    real sample_delay_ns[2];
    real hold_delay_ns[2];
    real hold_read_ns[2];
    real tau_ns[2];
    real slew_v_per_ns[2];
    int hold_order[2];
    real hold_error[2][MAX_ORDER + 1];
    real c_parasitic[2];
    real ota_noise_v[2];
    real cm_offset[2];
    real cm_first[2];
    real cm_ratio[2];

    // Noise
    int seed;
    int noise;
    real sampled_sigma[2];

    // State
    real enable_time;
    logic released;
    logic tracking;
    logic holding;
    real cm_decay;
    real plate_p;
    real plate_n;
    real last_inp;
    real last_inn;
    real last_time;
    real held_p;
    real held_n;
    real hold_origin;
    real asymptote;

    logic run;
    assign run = enable && !precharge;

    function automatic real lookup(input string name);
        foreach (names[index]) begin
            if (names[index] == name) return values[index];
        end
        $fatal(1, "dousamp_model: parameter %s is missing from %s", name, path);
        return 0.0;
    endfunction

    function automatic real per_range(input int index, input string name);
        return lookup({index == 0 ? "high_" : "low_", name});
    endfunction

    // Read the parameter file, one "name value" a line, # for comments
    task automatic read_parameters();
        int file;
        int count;
        string line;
        string name;
        string rest;
        real value;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "dousamp_model: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dousamp_model: cannot open parameter file %s", path);
        while ($fgets(line, file) != 0) begin
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2) $fatal(1, "dousamp_model: unreadable line in %s: %s", path, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);

        temperature_c = lookup("temperature_c");
        vcm = lookup("vcm_v");
        source_ohm = lookup("source_ohm");
        c_sample = lookup("c_sample_f");
        if (c_sample <= 0.0) $fatal(1, "dousamp_model: c_sample_f must be positive");
        levels = int'(lookup("switch_levels"));
        if (levels < 2 || levels > MAX_LEVELS) $fatal(1, "dousamp_model: switch_levels %0d outside 2 to %0d", levels, MAX_LEVELS);
        for (int level = 0; level < levels; level++) begin
            switch_level[level] = lookup($sformatf("switch_level_v_%0d", level + 1));
            ron_p[level] = lookup($sformatf("ron_p_ohm_%0d", level + 1));
            ron_n[level] = lookup($sformatf("ron_n_ohm_%0d", level + 1));
            if (level > 0 && switch_level[level] <= switch_level[level - 1])
                $fatal(1, "dousamp_model: switch levels must rise");
            if (ron_p[level] <= 0.0 || ron_n[level] <= 0.0)
                $fatal(1, "dousamp_model: on-resistance at %f V is not positive", switch_level[level]);
        end
        for (int index = 0; index < 2; index++) begin
            bias_start_ns[index] = per_range(index, "bias_start_ns");
            sample_delay_ns[index] = per_range(index, "sample_delay_ns");
            hold_delay_ns[index] = per_range(index, "hold_delay_ns");
            hold_read_ns[index] = per_range(index, "hold_read_ns");
            tau_ns[index] = per_range(index, "tau_ns");
            slew_v_per_ns[index] = per_range(index, "slew_v_per_ns");
            if (tau_ns[index] <= 0.0 || slew_v_per_ns[index] <= 0.0)
                $fatal(1, "dousamp_model: settling time constant and slew rate must be positive");
            if (hold_delay_ns[index] < sample_delay_ns[index])
                $fatal(1, "dousamp_model: the hold starts before the sampling instant");
            hold_order[index] = int'(per_range(index, "hold_error_order"));
            if (hold_order[index] < 0 || hold_order[index] > MAX_ORDER)
                $fatal(1, "dousamp_model: hold_error_order %0d outside 0 to %0d", hold_order[index], MAX_ORDER);
            for (int power = 0; power <= hold_order[index]; power++)
                hold_error[index][power] = per_range(index, $sformatf("hold_error_c%0d", power));
            c_parasitic[index] = per_range(index, "c_parasitic_f");
            if (c_parasitic[index] < 0.0) $fatal(1, "dousamp_model: c_parasitic_f must not be negative");
            ota_noise_v[index] = per_range(index, "ota_noise_uv") * 1.0e-6;
            cm_offset[index] = per_range(index, "cm_offset_v");
            cm_first[index] = per_range(index, "cm_first_v");
            cm_ratio[index] = per_range(index, "cm_ratio");
        end
    endtask

    // Interpolate a side's on-resistance in the table, flat beyond its ends
    function real on_resistance(input logic side_n, input real level);
        int upper;
        real share;
        if (level <= switch_level[0]) return side_n ? ron_n[0] : ron_p[0];
        if (level >= switch_level[levels - 1]) return side_n ? ron_n[levels - 1] : ron_p[levels - 1];
        upper = 1;
        while (switch_level[upper] < level) upper++;
        share = (level - switch_level[upper - 1]) / (switch_level[upper] - switch_level[upper - 1]);
        if (side_n) return ron_n[upper - 1] + share * (ron_n[upper] - ron_n[upper - 1]);
        return ron_p[upper - 1] + share * (ron_p[upper] - ron_p[upper - 1]);
    endfunction

    // Follow an input ramp through a first-order lag, exact for a fixed time constant
    function real follow(input real plate, input real first, input real last, input real span, input real tau);
        real slope;
        slope = (last - first) / span;
        return last - tau * slope + (plate - first + tau * slope) * $exp(-span / tau);
    endfunction

    // Differential output a time after the OTA leaves reset: slew, then settle
    function real settled(input real target, input real elapsed, input int index);
        real size;
        real knee;
        real ramp;
        real sign;
        if (elapsed <= 0.0) return 0.0;
        size = target < 0.0 ? -target : target;
        sign = target < 0.0 ? -1.0 : 1.0;
        knee = slew_v_per_ns[index] * tau_ns[index];
        if (size <= knee) return target * (1.0 - $exp(-elapsed / tau_ns[index]));
        ramp = (size - knee) / slew_v_per_ns[index];
        if (elapsed < ramp) return sign * slew_v_per_ns[index] * elapsed;
        return target - sign * knee * $exp(-(elapsed - ramp) / tau_ns[index]);
    endfunction

    // Find the asymptote whose settling reaches the end-of-hold value at the measured read time
    function real target_for(input real final_value, input int index);
        real target;
        target = final_value;
        repeat (8) target = target + final_value - settled(target, hold_read_ns[index], index);
        return target;
    endfunction

    // End-of-hold output for a held level, gain compression included
    function real end_of_hold(input real level, input int index);
        real result;
        result = 0.0;
        for (int power = hold_order[index]; power >= 0; power--) result = result * level + hold_error[index][power];
        return level + result;
    endfunction

    function real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    function logic bias_up();
        return enable && ($realtime - enable_time >= bias_start_ns[range]);
    endfunction

    // Advance both plates to now while the input switches conduct
    task track_to_now();
        real span;
        span = $realtime - last_time;
        if (tracking && span > 0.0) begin
            plate_p = follow(plate_p, last_inp, inp, span, (source_ohm + on_resistance(1'b0, plate_p)) * c_sample * 1.0e9);
            plate_n = follow(plate_n, last_inn, inn, span, (source_ohm + on_resistance(1'b1, plate_n)) * c_sample * 1.0e9);
        end
        last_inp = inp;
        last_inn = inn;
        last_time = $realtime;
    endtask

    // Drive the outputs: vss in power-down, vcm in precharge, the held sample in run
    task update_outputs();
        real common;
        real differential;
        if (!enable) begin
            outp = 0.0;
            outn = 0.0;
        end else if (!run || !released) begin
            outp = vcm;
            outn = vcm;
        end else begin
            differential = 0.0;
            if (holding && $realtime > hold_origin) differential = settled(asymptote, $realtime - hold_origin, range);
            common = vcm + cm_offset[range] + cm_decay;
            outp = common + differential / 2.0;
            outn = common - differential / 2.0;
        end
    endtask

    initial begin
        read_parameters();
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", noise)) noise = 1;
        for (int index = 0; index < 2; index++)
            sampled_sigma[index] = $sqrt(BOLTZMANN * (temperature_c + 273.15) * (c_sample + c_parasitic[index])) / c_sample;
        enable_time = 0.0;
        released = 1'b0;
        tracking = 1'b0;
        holding = 1'b0;
        cm_decay = 0.0;
        plate_p = vcm;
        plate_n = vcm;
        last_inp = inp;
        last_inn = inn;
        last_time = 0.0;
        asymptote = 0.0;
        hold_origin = 0.0;
        outp = 0.0;
        outn = 0.0;
    end

    // Step the outputs through each hold, 1 ps ahead of each whole nanosecond.
    // A read on the nanosecond grid then sees the settling curve at its own
    // instant, which matters because the curve's slope at the end of hold
    // depends on the level.
    initial begin
        #(STEP_NS - 0.001);
        forever begin
            if (holding) update_outputs();
            #(STEP_NS);
        end
    end

    // Follow the inputs as they change, taking each change as a ramp from the last
    always @(inp or inn) track_to_now();

    // Start the bias; power-down ends any sample in flight
    always @(posedge enable or negedge enable) begin
        track_to_now();
        if (enable) enable_time = $realtime;
        released = 1'b0;
        tracking = 1'b0;
        holding = 1'b0;
        update_outputs();
    end

    always @(posedge precharge) begin
        track_to_now();
        released = 1'b0;
        tracking = 1'b0;
        holding = 1'b0;
        update_outputs();
    end

    // Track while clk is high in run, from a release within a track phase too;
    // the plates start from the outputs they held. The common mode steps by
    // the measured ratio each cycle after the first.
    always @(posedge clk or posedge run) begin
        if (run && clk && !tracking) begin
            track_to_now();
            if (!released) begin
                released = 1'b1;
                cm_decay = cm_first[range];
            end else begin
                cm_decay = cm_decay * cm_ratio[range];
            end
            update_outputs();
            plate_p = outp;
            plate_n = outn;
            tracking = 1'b1;
            holding = 1'b0;
            update_outputs();
        end
    end

    // Sample at the fall of phi1e, then hold from the rise of phi2
    always @(negedge clk) begin
        if (run && tracking) begin
            #(sample_delay_ns[range]);
            if (run && tracking) begin
                track_to_now();
                tracking = 1'b0;
                held_p = plate_p;
                held_n = plate_n;
                if (noise != 0) begin
                    held_p = held_p + sampled_sigma[range] * gaussian();
                    held_n = held_n + sampled_sigma[range] * gaussian();
                end
                #(hold_delay_ns[range] - sample_delay_ns[range]);
                if (run && released) begin
                    asymptote = end_of_hold(held_p - held_n, range);
                    if (noise != 0) asymptote = asymptote + ota_noise_v[range] * gaussian();
                    asymptote = target_for(asymptote, range);
                    hold_origin = $realtime;
                    if (!bias_up()) hold_origin = enable_time + bias_start_ns[range];
                    holding = 1'b1;
                    update_outputs();
                end
            end
        end
    end

endmodule
