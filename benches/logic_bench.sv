// =============================================================================
// logic_bench.sv : self-checking bench of the logic around the model
// =============================================================================
`timescale 1ns / 1ps

// The clock period and the count come from python/corvid_ramp/channel.py
// through logic_bench.py (-G); a build without them stops at time 0. The
// settle and run-up lengths are the product logic's own defaults, read from
// logic_core.
module logic_bench #(
    parameter real PERIOD = 0.0,    // ns
    parameter int  COUNTS = 0
);

    localparam int  CELLS       = 16;
    localparam int  START       = 2;       // en synchroniser
    localparam int  IDLE_CYCLES = 2000;    // 2.5 us
    localparam int  WAIT_CYCLES = 600;
    // The whole sequence takes about 5600 cycles (7 us).
    localparam int  MOST_CYCLES = 8000;
    localparam real TOLERANCE   = 1e-3;

    // ------------------------------------------------------------ setting of the model
    // The expected codes are worked out from the model's own parameters, its
    // design values here. Under them each level puts its comparator edge in
    // the middle of count 6 + 15 * cell, half a count from either boundary.
    localparam real VRAMP0      = 0.45;
    localparam int  TRIM        = 8;
    localparam real LEVELS [CELLS] = '{0.5785, 0.6371, 0.6957, 0.7543, 0.8129, 0.8715, 0.9301, 0.9887,
                                       1.0473, 1.1059, 1.1645, 1.2230, 1.2816, 1.3402, 1.3988, 1.4574};

    // ------------------------------------------------------------ cells of the forced cases
    localparam int  HIGH_CELL     = 2;     // high before the count opens
    localparam int  SILENT_CELL   = 7;     // never rises
    localparam int  GLITCH_CELL   = 11;    // falls and rises again
    localparam int  TWIN_CELL     = 4;     // cell 5 is set to its level
    localparam int  EARLY_CELL    = 13;    // same count as LATE_CELL
    localparam int  LATE_CELL     = 14;
    localparam int  GLITCH_COUNT  = 60;
    localparam int  SHARED_COUNT  = 150;

    logic               clk;
    logic               rst_n;
    logic               en;
    logic [3:0]         trim;
    logic [CELLS-1:0]   cmp_model;
    logic [CELLS-1:0]   cmp_logic;
    logic [CELLS-1:0]   override_mask;
    logic [CELLS-1:0]   override_value;
    logic               pwr_en;
    logic               ramp_rst;
    logic               eoc;
    logic [CELLS-1:0]   fired;
    logic [CELLS*8-1:0] code;

    initial begin
        if (PERIOD <= 0.0) $fatal(1, "logic_bench: PERIOD must be given (-G), from channel.py");
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    corvid_analog #(.CELLS(CELLS)) analog (
        .pwr_en   (pwr_en),
        .ramp_rst (ramp_rst),
        .trim     (trim),
        .cmp      (cmp_model)
    );

    assign cmp_logic = (cmp_model & ~override_mask) | (override_value & override_mask);

    corvid_logic #(.CELLS(CELLS)) logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cmp      (cmp_logic),
        .pwr_en   (pwr_en),
        .ramp_rst (ramp_rst),
        .eoc      (eoc),
        .fired    (fired),
        .code     (code)
    );

    // the product logic's own settle and run-up lengths
    int settle_cycles = logic_core.SETTLE_CYCLES;
    int runup_cycles  = logic_core.RUNUP_CYCLES;

    // ------------------------------------------------------------ check ledger
    int checks   = 0;
    int failures = 0;

    function automatic void check(string name, bit passed, string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endfunction

    function automatic void summary();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endfunction

    function automatic bit same_time(real measured, real expected);
        return measured > expected - TOLERANCE && measured < expected + TOLERANCE;
    endfunction

    // ------------------------------------------------------------ edge monitors
    int  cycles        = 0;
    int  eoc_rises     = 0;
    int  power_rises   = 0;
    int  ramp_releases = 0;
    real eoc_rise_ns   = 0.0;
    real eoc_fall_ns   = 0.0;
    real power_rise_ns = 0.0;
    real power_fall_ns = 0.0;
    real release_ns    = 0.0;
    real hold_ns       = 0.0;

    always @(posedge eoc) begin
        eoc_rise_ns = $realtime;
        eoc_rises++;
    end
    always @(negedge eoc) eoc_fall_ns = $realtime;
    always @(posedge pwr_en) begin
        power_rise_ns = $realtime;
        power_rises++;
    end
    always @(negedge pwr_en) power_fall_ns = $realtime;
    always @(negedge ramp_rst) begin
        release_ns = $realtime;
        ramp_releases++;
    end
    always @(posedge ramp_rst) hold_ns = $realtime;

    // The run ends at a fixed cycle count even if a wait below never returns.
    always @(posedge clk) begin
        cycles++;
        if (cycles >= MOST_CYCLES) begin
            check("bench", 1'b0, $sformatf("cycle limit of %0d reached", MOST_CYCLES));
            summary();
            $finish;
        end
    end

    // ------------------------------------------------------------ codes
    function automatic int binary_of(logic [7:0] gray);
        logic [7:0] binary = gray;
        for (int shift = 1; shift < 8; shift++) binary ^= gray >> shift;
        return int'(binary);
    endfunction

    function automatic logic [7:0] word(int index);
        return code[index*8 +: 8];
    endfunction

    function automatic int read_code(int index);
        return binary_of(word(index));
    endfunction

    function automatic int words_changed(logic [CELLS*8-1:0] earlier);
        int changed = 0;
        for (int index = 0; index < CELLS; index++)
            if (word(index) != earlier[index*8 +: 8]) changed++;
        return changed;
    endfunction

    function automatic real ramp_level(real since);
        real lag = analog.lag_ns;
        return VRAMP0 + analog.start_offset_v
               + analog.slope_v_per_ns[TRIM] * (since - lag * (1.0 - $exp(-since / lag)));
    endfunction

    // Comparator edge from the ramp equation by bisection, in counts from the
    // opening of the count 32 clocks after ramp_rst falls
    function automatic real edge_in_counts(int index, real level);
        real held = level + analog.held_step(level);
        real low  = 0.0;
        real high = 1000.0;
        real middle;
        for (int step = 0; step < 60; step++) begin
            middle = (low + high) / 2;
            if (ramp_level(middle) >= held + analog.offset_v[index]) high = middle;
            else low = middle;
        end
        return (high + analog.decision_delay(held) - runup_cycles * PERIOD) / PERIOD;
    endfunction

    // -1 when the edge falls outside the count
    function automatic int expected_code(int index, real level);
        real crossing = edge_in_counts(index, level);
        if (crossing < 0.0 || crossing >= COUNTS) return -1;
        return int'($floor(crossing));
    endfunction

    function automatic bit near(int measured, int expected);
        return expected >= 0 && measured >= expected - 1 && measured <= expected + 1;
    endfunction

    // ------------------------------------------------------------ stimulus
    // The delays below are worked out at run time and are never zero.
    /* verilator lint_off ZERODLY */
    real first_edge_ns;

    task automatic set_levels();
        analog.vramp0 = VRAMP0;
        for (int index = 0; index < CELLS; index++) analog.vin[index] = LEVELS[index];
    endtask

    // en rises between clock edges and falls width_ns later
    task automatic trigger(real width_ns);
        real rise_ns;
        @(negedge clk);
        #0.2;
        en = 1'b1;
        rise_ns = $realtime;
        @(posedge clk);
        first_edge_ns = $realtime;
        #(rise_ns + width_ns - $realtime);
        en = 1'b0;
    endtask

    task automatic await_release(int seen);
        int waited = 0;
        while (ramp_releases == seen && waited < WAIT_CYCLES) begin
            @(posedge clk);
            waited++;
        end
    endtask

    task automatic await_eoc(int seen);
        int waited = 0;
        while (eoc_rises == seen && waited < WAIT_CYCLES) begin
            @(posedge clk);
            waited++;
        end
        #0.1;
    endtask

    task automatic idle(int count);
        repeat (count) @(posedge clk);
    endtask

    function automatic real count_open_ns();
        return release_ns + runup_cycles * PERIOD;
    endfunction

    task automatic at_count(real counts);
        #(count_open_ns() + counts * PERIOD - $realtime);
    endtask

    // Timing of one conversion from its accepted en, in clock cycles.
    function automatic void check_timing(string name, int releases, int rises);
        check({name, " start"}, same_time(power_rise_ns, first_edge_ns + START * PERIOD),
              $sformatf("pwr_en rose %.3f ns after the first clock edge of en, expected %.3f",
                        power_rise_ns - first_edge_ns, START * PERIOD));
        check({name, " release"}, ramp_releases == releases + 1
              && same_time(release_ns, power_rise_ns + settle_cycles * PERIOD),
              $sformatf("ramp_rst fell %0d times, %.3f ns after pwr_en rose, expected once at %.3f",
                        ramp_releases - releases, release_ns - power_rise_ns, settle_cycles * PERIOD));
        check({name, " eoc"}, eoc_rises == rises + 1
              && same_time(eoc_rise_ns,
                           power_rise_ns + (settle_cycles + runup_cycles + COUNTS) * PERIOD),
              $sformatf("eoc rose %0d times, %.3f ns after pwr_en rose, expected once at %.3f",
                        eoc_rises - rises, eoc_rise_ns - power_rise_ns,
                        (settle_cycles + runup_cycles + COUNTS) * PERIOD));
    endfunction

    function automatic void check_levels(string name);
        string wrong = "";
        for (int index = 0; index < CELLS; index++)
            if (!near(read_code(index), expected_code(index, LEVELS[index])))
                wrong = {wrong, $sformatf(" cell %0d read %0d expected %0d",
                                          index, read_code(index), expected_code(index, LEVELS[index]))};
        check({name, " codes"}, wrong == "", {"codes off by more than one:", wrong});
        check({name, " fired"}, fired == '1, $sformatf("fired = %04h", fired));
    endfunction

    // ------------------------------------------------------------ cases
    int                 releases;
    int                 rises;
    int                 powers;
    int                 expected;
    logic [CELLS*8-1:0] first_code;
    logic [CELLS-1:0]   first_fired;

    initial begin
        if (COUNTS <= 0) $fatal(1, "logic_bench: COUNTS must be given (-G), from channel.py");
        rst_n          = 1'b0;
        en             = 1'b0;
        trim           = 4'(TRIM);
        override_mask  = '0;
        override_value = '0;
        #5 rst_n = 1'b1;
        #15;
        set_levels();

        // a, b: known levels, 20 ns en pulse
        releases = ramp_releases;
        rises    = eoc_rises;
        trigger(20.0);
        await_eoc(rises);
        for (int index = 0; index < CELLS; index++) begin
            expected = expected_code(index, LEVELS[index]);
            $display("cell %2d  level %.4f V  edge at count %7.3f  expected %3d  read %3d  word %02h",
                     index, LEVELS[index], edge_in_counts(index, LEVELS[index]), expected,
                     read_code(index), word(index));
            check($sformatf("a cell %0d code", index), near(read_code(index), expected),
                  $sformatf("read %0d (word %02h), expected %0d", read_code(index), word(index), expected));
        end
        check("a fired", fired == '1, $sformatf("fired = %04h", fired));
        first_code  = code;
        first_fired = fired;

        check_timing("b", releases, rises);
        check("b power down", same_time(power_fall_ns, eoc_rise_ns) && !pwr_en,
              $sformatf("pwr_en fell at %.3f ns, eoc rose at %.3f ns", power_fall_ns, eoc_rise_ns));
        check("b ramp reset", same_time(hold_ns, eoc_rise_ns) && ramp_rst,
              $sformatf("ramp_rst rose at %.3f ns, eoc rose at %.3f ns", hold_ns, eoc_rise_ns));
        idle(IDLE_CYCLES);
        check("b eoc held", eoc && eoc_fall_ns < eoc_rise_ns,
              $sformatf("eoc rose at %.3f ns and fell at %.3f ns, %0d idle cycles checked",
                        eoc_rise_ns, eoc_fall_ns, IDLE_CYCLES));

        // c: en raised again in settle and in the count
        releases = ramp_releases;
        rises    = eoc_rises;
        trigger(20.0);
        check("b eoc cleared", same_time(eoc_fall_ns, power_rise_ns) && !eoc,
              $sformatf("eoc fell at %.3f ns, pwr_en rose at %.3f ns", eoc_fall_ns, power_rise_ns));
        powers = power_rises;
        #(power_rise_ns + 100.0 - $realtime);
        en = 1'b1;
        #20 en = 1'b0;
        await_release(releases);
        at_count(100.3);
        // held until after eoc, so no rising edge of en is left to accept
        en = 1'b1;
        await_eoc(rises);
        #40 en = 1'b0;
        check_timing("c", releases, rises);
        check("c codes", code == first_code && fired == first_fired,
              $sformatf("fired %04h, %0d words differ from the first conversion", fired,
                        words_changed(first_code)));
        idle(800);
        check("c no restart", power_rises == powers && eoc && eoc_fall_ns < eoc_rise_ns,
              $sformatf("%0d more pwr_en rises, eoc rose at %.3f ns and fell at %.3f ns",
                        power_rises - powers, eoc_rise_ns, eoc_fall_ns));

        // d: rst_n in the middle of the count
        releases = ramp_releases;
        trigger(20.0);
        await_release(releases);
        at_count(160.3);
        check("d cells fired before reset", fired != '0 && fired != '1,
              $sformatf("fired = %04h at count 160", fired));
        rst_n = 1'b0;
        #10;
        check("d eoc", !eoc, "eoc high in reset");
        check("d fired", fired == '0, $sformatf("fired = %04h in reset", fired));
        check("d codes", code == {CELLS{8'h80}}, "a code other than 8'h80 in reset");
        check("d pwr_en", !pwr_en, "pwr_en high in reset");
        check("d ramp_rst", ramp_rst, "ramp_rst low in reset");
        rst_n = 1'b1;
        #100;
        releases = ramp_releases;
        rises    = eoc_rises;
        trigger(20.0);
        await_eoc(rises);
        check_levels("d after reset");
        check("d after reset eoc", eoc_rises == rises + 1
              && same_time(eoc_rise_ns,
                           power_rise_ns + (settle_cycles + runup_cycles + COUNTS) * PERIOD),
              $sformatf("eoc rose %.3f ns after pwr_en", eoc_rise_ns - power_rise_ns));
        idle(100);

        // e to h: forced comparators
        analog.vin[TWIN_CELL + 1] = LEVELS[TWIN_CELL];
        override_mask  = '0;
        override_value = '0;
        override_mask[HIGH_CELL]   = 1'b1;
        override_value[HIGH_CELL]  = 1'b1;
        override_mask[SILENT_CELL] = 1'b1;
        override_mask[GLITCH_CELL] = 1'b1;
        override_mask[EARLY_CELL]  = 1'b1;
        override_mask[LATE_CELL]   = 1'b1;
        releases = ramp_releases;
        rises    = eoc_rises;
        trigger(20.0);
        await_release(releases);
        at_count(GLITCH_COUNT + 0.5);
        override_value[GLITCH_CELL] = 1'b1;
        at_count(GLITCH_COUNT + 4.5);
        override_value[GLITCH_CELL] = 1'b0;
        at_count(GLITCH_COUNT + 10.5);
        override_value[GLITCH_CELL] = 1'b1;
        at_count(SHARED_COUNT + 0.2);
        override_value[EARLY_CELL] = 1'b1;
        at_count(SHARED_COUNT + 0.8);
        override_value[LATE_CELL] = 1'b1;
        await_eoc(rises);

        check("e code", word(HIGH_CELL) == 8'h00, $sformatf("word %02h", word(HIGH_CELL)));
        check("e fired", fired[HIGH_CELL], "fired low");
        check("f code", word(SILENT_CELL) == 8'h80, $sformatf("word %02h", word(SILENT_CELL)));
        check("f fired", !fired[SILENT_CELL], "fired high");
        check("g code", read_code(GLITCH_CELL) == GLITCH_COUNT,
              $sformatf("read %0d, first edge in count %0d", read_code(GLITCH_CELL), GLITCH_COUNT));
        check("g fired", fired[GLITCH_CELL], "fired low");
        expected = expected_code(TWIN_CELL, LEVELS[TWIN_CELL]);
        check("h model pair", word(TWIN_CELL) == word(TWIN_CELL + 1) && fired[TWIN_CELL + 1],
              $sformatf("words %02h and %02h at one level", word(TWIN_CELL), word(TWIN_CELL + 1)));
        check("h model pair code", near(read_code(TWIN_CELL), expected),
              $sformatf("read %0d, expected %0d", read_code(TWIN_CELL), expected));
        check("h forced pair", word(EARLY_CELL) == word(LATE_CELL) && fired[LATE_CELL],
              $sformatf("words %02h and %02h in one count", word(EARLY_CELL), word(LATE_CELL)));
        check("h forced pair code", read_code(EARLY_CELL) == SHARED_COUNT,
              $sformatf("read %0d, edges in count %0d", read_code(EARLY_CELL), SHARED_COUNT));

        override_mask = '0;
        analog.vin[TWIN_CELL + 1] = LEVELS[TWIN_CELL + 1];
        idle(20);
        summary();
        $finish;
    end

endmodule
