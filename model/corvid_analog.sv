// =============================================================================
// corvid_analog.sv : real-number model of the channel's analog blocks
// =============================================================================
`timescale 1ns / 1ps

module corvid_analog #(
    parameter int  CELLS   = 16,
    parameter real STEP_NS        = 0.005,
    parameter real SETTLE_STEP_NS = 0.1
) (
    input  logic             pwr_en,
    input  logic             ramp_rst,
    input  logic [3:0]       trim,
    output logic [CELLS-1:0] cmp
);

    // ------------------------------------------------------------ inputs
    real vramp0;
    real vin [CELLS];

    // ------------------------------------------------------------ parameters
    // Design values; load_parameters() replaces them with figures from block
    // simulations at one corner.
    localparam int TRIM_CODES  = 16;
    localparam int HELD_POINTS = 11;
    localparam int DELAY_POINTS = 5;

    real slope_v_per_ns [TRIM_CODES];   // ramp slope at each trim code
    real start_offset_v;                 // reset level less vramp0
    real lag_ns;                         // ramp_rst falling to the line's start
    real held_level_v    [HELD_POINTS];  // held cell less vin, against vin
    real held_shift_v    [HELD_POINTS];
    real delay_level_v   [DELAY_POINTS]; // decision delay against the cell level
    real delay_ns        [DELAY_POINTS];
    real fall_delay_ns;
    real hysteresis_v;
    real offset_v        [CELLS];        // upward trip less the cell
    real noise_v;                        // rms, drawn once per cell and conversion
    real ramp_noise_v;                   // rms, drawn once per conversion
    int unsigned noise_state;

    initial begin
        for (int code = 0; code < TRIM_CODES; code++)
            slope_v_per_ns[code] = 3.125e-3 * (1.0397 ** (code - 8));
        start_offset_v = 0.0;
        lag_ns         = 5.0;
        for (int point = 0; point < HELD_POINTS; point++) begin
            held_level_v[point] = 0.5 + 0.1 * point;
            held_shift_v[point] = 0.0;
        end
        for (int point = 0; point < DELAY_POINTS; point++) begin
            delay_level_v[point] = 0.5 + 0.25 * point;
            delay_ns[point]      = 2.0;
        end
        fall_delay_ns = 2.0;
        hysteresis_v  = 1e-3;
        for (int index = 0; index < CELLS; index++)
            offset_v[index] = 0.0;
        noise_v      = 0.0;
        ramp_noise_v = 0.0;
        noise_state = 32'd1;
        vramp0      = 0.45;
        for (int index = 0; index < CELLS; index++)
            vin[index] = 1.0;
    end

    // ------------------------------------------------------------ parameter file
    // One "name value" pair a line, arrays as name_index. An unknown name or
    // an index out of range stops the run, so a misspelt figure cannot fall
    // back to a design value.
    function automatic int tail_index(string name, output string stem);
        int split = name.len() - 1;
        while (split > 0 && name[split] >= "0" && name[split] <= "9") split--;
        if (split == name.len() - 1 || name[split] != "_") begin
            stem = name;
            return -1;
        end
        stem = name.substr(0, split - 1);
        return name.substr(split + 1, name.len() - 1).atoi();
    endfunction

    task automatic load_parameters(string path);
        int    file;
        int    fields;
        int    index;
        int    size;
        string name;
        string stem;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f\n", name, value);
            if (fields <= 0) continue;
            if (fields != 2) $fatal(1, "%s: unreadable line after %s", path, name);
            index = tail_index(name, stem);
            case (stem)
                "slope_v_per_ns": size = TRIM_CODES;
                "held_level_v", "held_shift_v": size = HELD_POINTS;
                "delay_level_v", "delay_ns": size = DELAY_POINTS;
                "offset_v": size = CELLS;
                default: size = 0;
            endcase
            if ((size == 0) != (index < 0) || index >= size)
                $fatal(1, "%s: unknown parameter %s", path, name);
            case (stem)
                "start_offset_v": start_offset_v = value;
                "lag_ns":         lag_ns = value;
                "fall_delay_ns":  fall_delay_ns = value;
                "hysteresis_v":   hysteresis_v = value;
                "noise_v":        noise_v = value;
                "ramp_noise_v":   ramp_noise_v = value;
                "noise_seed":     noise_state = int'(value);
                "slope_v_per_ns": slope_v_per_ns[index] = value;
                "held_level_v":   held_level_v[index] = value;
                "held_shift_v":   held_shift_v[index] = value;
                "delay_level_v":  delay_level_v[index] = value;
                "delay_ns":       delay_ns[index] = value;
                "offset_v":       offset_v[index] = value;
                default:          $fatal(1, "%s: unknown parameter %s", path, name);
            endcase
        end
        $fclose(file);
        if (lag_ns <= 0.0) $fatal(1, "%s: lag_ns must be positive", path);
        if (noise_state == 0) $fatal(1, "%s: noise_seed must not be 0", path);
    endtask

    // ------------------------------------------------------------ helpers
    function automatic real between(real x, real x0, real x1, real y0, real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // piecewise linear in the level, extended by the end segments
    function automatic real held_step(real level);
        int point = 1;
        while (point < HELD_POINTS - 1 && level > held_level_v[point]) point++;
        return between(level, held_level_v[point - 1], held_level_v[point],
                       held_shift_v[point - 1], held_shift_v[point]);
    endfunction

    function automatic real decision_delay(real level);
        int point = 1;
        while (point < DELAY_POINTS - 1 && level > delay_level_v[point]) point++;
        return between(level, delay_level_v[point - 1], delay_level_v[point],
                       delay_ns[point - 1], delay_ns[point]);
    endfunction

    // xorshift32 and Box-Muller, so a seed gives the same draws in any simulator
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // ------------------------------------------------------------ held cells
    // The cells hold before the analog wakes, so each level is taken with
    // its held step when pwr_en rises. The noise of the cell and comparator
    // is drawn per cell, that of the ramp once for every cell.
    real held [CELLS];
    real ramp_noise;

    initial ramp_noise = 0.0;

    initial forever begin
        @(posedge pwr_en);
        for (int index = 0; index < CELLS; index++) begin
            held[index] = vin[index] + held_step(vin[index]);
            if (noise_v > 0.0) held[index] += noise_v * gaussian();
        end
        ramp_noise = ramp_noise_v > 0.0 ? ramp_noise_v * gaussian() : 0.0;
    end

    // ------------------------------------------------------------ ramp
    // Released at t0, the integrator follows its line with a first-order lag:
    // ramp = start + slope * (t - t0 - lag * (1 - exp(-(t - t0) / lag)))
    real ramp;
    real release_ns;

    initial forever begin
        @(negedge ramp_rst);
        release_ns = $realtime;
    end

    function automatic real ramp_at(real now);
        real since;
        if (!pwr_en) return 0.0;
        if (ramp_rst) return vramp0 + start_offset_v + ramp_noise;
        since = now - release_ns;
        return vramp0 + start_offset_v + ramp_noise
               + slope_v_per_ns[trim] * (since - lag_ns * (1.0 - $exp(-since / lag_ns)));
    endfunction

    // ------------------------------------------------------------ comparators
    // The decision rises when the ramp passes the cell plus the offset and
    // falls only once the ramp is the hysteresis below that; the output
    // follows each change one delay later.
    logic [CELLS-1:0] decided;
    real              due_ns [CELLS];
    logic [CELLS-1:0] due_state;
    real              trip;

    initial begin
        cmp       = '0;
        decided   = '0;
        due_state = '0;
        for (int index = 0; index < CELLS; index++) due_ns[index] = 0.0;
        forever begin
            // the ramp stands still in reset, so a coarser step serves there
            if (pwr_en && ramp_rst) #(SETTLE_STEP_NS);
            else #(STEP_NS);
            ramp = ramp_at($realtime);
            for (int index = 0; index < CELLS; index++) begin
                trip = held[index] + offset_v[index];
                if (!pwr_en) begin
                    decided[index] = 1'b0;
                    due_state[index] = 1'b0;
                    cmp[index] = 1'b0;
                    continue;
                end
                if (!decided[index] && ramp >= trip) begin
                    decided[index]   = 1'b1;
                    due_state[index] = 1'b1;
                    due_ns[index]    = $realtime + decision_delay(held[index]);
                end else if (decided[index] && ramp <= trip - hysteresis_v) begin
                    decided[index]   = 1'b0;
                    due_state[index] = 1'b0;
                    due_ns[index]    = $realtime + fall_delay_ns;
                end
                if (cmp[index] != due_state[index] && $realtime >= due_ns[index])
                    cmp[index] = due_state[index];
            end
        end
    end

endmodule
