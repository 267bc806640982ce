`timescale 1ns / 1ps

module tb_pa60_trim;

    localparam real CLOCK_NS = 100.0;
    localparam real REFERENCE_UA = 4040.0;
    localparam int  SEARCH_CLOCKS = 24;
    localparam int  LATENCY_MIN_NS = 130;
    localparam int  LATENCY_MAX_NS = 190;
    localparam int  LATENCY_MSB_NS = 190;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic       trim_high = 1'b0;
    logic       fuse_valid = 1'b0;
    logic [4:0] fuse_code = 5'd0;
    logic [4:0] code;
    logic       trim_en, trim_done, trim_range;

    int  failures = 0;
    int  checks = 0;
    real die_gain = 1.0;

    pa60_trim dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // trim loop model
    function automatic real replica_ua(input int trial, input real gain);
        return gain * 8.0 * (340.0 + 10.0 * trial);
    endfunction

    function automatic int sweep_code(input real gain);
        int best = 0;
        for (int trial = 0; trial < 32; trial++)
            if (replica_ua(trial, gain) <= REFERENCE_UA)
                best = trial;
        return best;
    endfunction

    // reference halfway between a code and the next
    function automatic real target_gain(input int target);
        return REFERENCE_UA / (8.0 * (340.0 + 10.0 * (target + 0.5)));
    endfunction

    // comparator
    // trim_high is unknown from every code change until the trial's latency has passed, so a
    // decision taken before the comparator settles reads x instead of the trial's result. The trial
    // of code 8 after code 16 gets the worst latency, as the MSB tail makes it the slowest on the
    // extracted core.
    int         latency_seed = 60;
    int         latency_low = 1000;
    int         latency_high = 0;
    int         latency_trials = 0;
    int         settle_ticket = 0;
    logic [4:0] last_trial = 5'd16;

    task automatic settle(input int ticket, input int latency);
        #(latency);
        if (ticket == settle_ticket)
            trim_high = replica_ua(code, die_gain) > REFERENCE_UA;
    endtask

    always @(code or trim_en or die_gain) begin : comparator
        int latency;
        settle_ticket++;
        if (!trim_en) begin
            trim_high = 1'b0;
        end else begin
            if (last_trial == 5'd16 && code == 5'd8)
                latency = LATENCY_MSB_NS;
            else
                latency = $dist_uniform(latency_seed, LATENCY_MIN_NS, LATENCY_MAX_NS);
            latency_trials++;
            if (latency < latency_low)
                latency_low = latency;
            if (latency > latency_high)
                latency_high = latency;
            trim_high = 1'bx;
            fork
                settle(settle_ticket, latency);
            join_none
        end
        last_trial = code;
    end

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // search monitors
    int         enabled_clocks;
    int         trial_count;
    logic [4:0] trial_codes [0:7];

    always @(posedge clk)
        if (trim_en) begin
            enabled_clocks++;
            if (trial_count == 0 || (trial_count < 8 && code !== trial_codes[trial_count - 1])) begin
                trial_codes[trial_count] = code;
                trial_count++;
            end
        end

    task automatic clear_monitors;
        enabled_clocks = 0;
        trial_count = 0;
    endtask

    function automatic logic trials_match(input int expected);
        logic [4:0] trial;
        if (trial_count != 5)
            return 1'b0;
        for (int index = 0; index < 5; index++) begin
            trial = 5'(((expected >> (5 - index)) << (5 - index)) | (1 << (4 - index)));
            if (trial_codes[index] !== trial)
                return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic pulse_start(input int clocks);
        trim_start = 1'b1;
        repeat (clocks) @(negedge clk);
        trim_start = 1'b0;
    endtask

    task automatic wait_done(input int limit);
        int waited = 0;
        while (trim_done !== 1'b1 && waited < limit) begin
            @(negedge clk);
            waited++;
        end
    endtask

    // one finished search, checked on its flags, trials and enable time
    task automatic check_search(input int expected, input int final_code, input string label);
        check(trim_done === 1'b1, $sformatf("%s: trim_done never rose", label));
        check(code === 5'(final_code), $sformatf("%s: code %0d, expected %0d", label, code, final_code));
        check(trim_range === (expected == 0 || expected == 31),
              $sformatf("%s: trim_range %b at code %0d", label, trim_range, expected));
        check(trim_en === 1'b0 && enabled_clocks == SEARCH_CLOCKS,
              $sformatf("%s: trim_en high for %0d clocks", label, enabled_clocks));
        check(trials_match(expected), $sformatf("%s: %0d trial codes, not the successive approximation of %0d",
                                                label, trial_count, expected));
    endtask

    // with fuse_valid high the fuse takes the pins at trim_done
    task automatic run_search(input real gain, input logic restart_midway, input string label);
        int expected;
        die_gain = gain;
        expected = sweep_code(gain);
        clear_monitors();
        repeat (3) @(negedge clk);
        pulse_start(3);
        if (restart_midway) begin
            repeat (6) @(negedge clk);
            pulse_start(3);
        end
        wait_done(60);
        check_search(expected, fuse_valid === 1'b1 ? int'(fuse_code) : expected, label);
    endtask

    task automatic check_reset_state(input string label);
        check(code === 5'd16 && trim_en === 1'b0 && trim_done === 1'b0 && trim_range === 1'b0,
              $sformatf("%s: code %b trim_en %b trim_done %b trim_range %b, not the reset state",
                        label, code, trim_en, trim_done, trim_range));
    endtask

    // nothing may start for a while, and the outputs must hold
    task automatic check_idle(input int clocks, input string label);
        logic [4:0] held_code;
        logic       held_done, held_range;
        held_code = code;
        held_done = trim_done;
        held_range = trim_range;
        clear_monitors();
        repeat (clocks) @(negedge clk);
        check(enabled_clocks == 0 && code === held_code && trim_done === held_done && trim_range === held_range,
              $sformatf("%s: trim_en high for %0d clocks, code %0d to %0d", label, enabled_clocks,
                        held_code, code));
    endtask

    int last_result;

    // trim_start pulse of width_ns, offset_ns after a falling clock edge (rising edges at 50 ns)
    task automatic glitch_start(input int target, input real offset_ns, input real width_ns);
        logic starts;
        starts = offset_ns < 50.0 && offset_ns + width_ns > 50.0;
        die_gain = target_gain(target);
        clear_monitors();
        repeat (3) @(negedge clk);
        #(offset_ns) trim_start = 1'b1;
        #(width_ns) trim_start = 1'b0;
        repeat (40) @(negedge clk);
        if (starts)
            check_search(target, target, $sformatf("glitch of %0.1f ns at %0.1f ns", width_ns, offset_ns));
        else
            check(enabled_clocks == 0 && code === 5'(last_result),
                  $sformatf("glitch of %0.1f ns at %0.1f ns: trim_en high for %0d clocks, code %0d",
                            width_ns, offset_ns, enabled_clocks, code));
        if (starts)
            last_result = target;
    endtask

    task automatic reset_midway(input int target, input logic hold_start, input string label);
        die_gain = target_gain(target);
        repeat (3) @(negedge clk);
        if (hold_start) begin
            trim_start = 1'b1;
            repeat (15) @(negedge clk);
            #70 rst_n = 1'b0;
        end else begin
            pulse_start(3);
            repeat (12) @(negedge clk);
            #30 rst_n = 1'b0;
        end
        #1 check_reset_state(label);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        check_idle(10, {"after ", label});
        check_reset_state({"after ", label});
        trim_start = 1'b0;
        run_search(target_gain(target), 1'b0, {"search after ", label});
    endtask

    initial begin
        trim_high = 1'bx;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        check_reset_state("reset");

        // every target, the reference halfway between two codes
        for (int target = 0; target < 32; target++)
            run_search(target_gain(target), target % 5 == 2, $sformatf("target %0d", target));

        // out of range both ways, and no reference at all
        run_search(3.0, 1'b0, "far above");
        run_search(0.5, 1'b0, "far below");
        run_search(1.0e6, 1'b0, "no reference");

        // trim_start held high through and past the search
        die_gain = target_gain(23);
        clear_monitors();
        repeat (3) @(negedge clk);
        trim_start = 1'b1;
        repeat (80) @(negedge clk);
        check_search(23, 23, "trim_start held");
        trim_start = 1'b0;
        check_idle(40, "trim_start released");

        // trim_start raised during a search and held past its end
        die_gain = target_gain(6);
        clear_monitors();
        repeat (3) @(negedge clk);
        pulse_start(3);
        repeat (10) @(negedge clk);
        trim_start = 1'b1;
        repeat (60) @(negedge clk);
        check_search(6, 6, "trim_start raised midway and held");
        trim_start = 1'b0;
        check_idle(40, "trim_start released after the search");

        // trim_start glitches shorter than a clock
        last_result = 6;
        glitch_start(12, 5.0, 30.0);
        glitch_start(13, 25.0, 30.0);
        glitch_start(14, 35.0, 30.0);
        glitch_start(15, 45.0, 30.0);
        glitch_start(17, 55.0, 30.0);
        glitch_start(18, 75.0, 30.0);
        glitch_start(19, 95.0, 30.0);
        glitch_start(20, 49.5, 1.0);
        glitch_start(21, 51.0, 1.0);
        glitch_start(22, 48.0, 1.0);
        glitch_start(25, 10.0, 80.0);

        // reset in the middle of a search, with trim_start low and held high through it
        reset_midway(20, 1'b0, "reset midway");
        reset_midway(9, 1'b1, "reset midway, trim_start high");

        // searched code held until the fuse is valid
        fuse_code = 5'd3;
        check_idle(30, "searched code held, fuse not valid");
        check(code === 5'd9, $sformatf("searched code held: code %0d", code));
        fuse_valid = 1'b1;
        repeat (3) @(negedge clk);
        check(code === 5'd3 && trim_done === 1'b1, $sformatf("fuse after search: code %0d", code));

        // fused code on the pins, and held when fuse_valid falls
        for (int fused = 0; fused < 32; fused++) begin
            fuse_valid = 1'b0;
            repeat (3) @(negedge clk);
            fuse_code = 5'(fused);
            fuse_valid = 1'b1;
            repeat (3) @(negedge clk);
            check(code === 5'(fused) && trim_en === 1'b0, $sformatf("fused code %0d: code %0d", fused, code));
            fuse_valid = 1'b0;
            repeat (3) @(negedge clk);
            fuse_code = ~5'(fused);
            repeat (3) @(negedge clk);
            check(code === 5'(fused), $sformatf("fused code %0d held: code %0d", fused, code));
        end

        // mission mode from reset
        rst_n = 1'b0;
        fuse_code = 5'd21;
        fuse_valid = 1'b1;
        repeat (2) @(negedge clk);
        check_reset_state("reset, fuse valid");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check(code === 5'd21 && trim_en === 1'b0 && trim_done === 1'b0 && trim_range === 1'b0,
              $sformatf("mission after reset: code %0d trim_en %b trim_done %b trim_range %b",
                        code, trim_en, trim_done, trim_range));
        check_idle(20, "mission after reset");

        // a search overrides the fuse until trim_done
        run_search(target_gain(9), 1'b0, "search over valid fuse");
        run_search(target_gain(31), 1'b0, "out of range over valid fuse");

        // fuse_valid rising during a search: the search finishes, then the fuse takes the pins
        fuse_valid = 1'b0;
        fuse_code = 5'd5;
        repeat (3) @(negedge clk);
        die_gain = target_gain(26);
        clear_monitors();
        pulse_start(3);
        repeat (10) @(negedge clk);
        fuse_valid = 1'b1;
        wait_done(60);
        check_search(26, 5, "fuse valid midway");

        // fuse_valid rising on the last clock of a search
        fuse_valid = 1'b0;
        fuse_code = 5'd11;
        repeat (3) @(negedge clk);
        die_gain = target_gain(0);
        clear_monitors();
        pulse_start(3);
        wait (trim_en === 1'b1);
        repeat (SEARCH_CLOCKS - 1) @(negedge clk);
        fuse_valid = 1'b1;
        wait_done(10);
        check_search(0, 0, "fuse valid at the end");
        repeat (2) @(negedge clk);
        check(code === 5'd11 && trim_done === 1'b1 && trim_range === 1'b1,
              $sformatf("fuse valid at the end, two clocks later: code %0d trim_done %b trim_range %b",
                        code, trim_done, trim_range));

        $display("comparator latency from %0d ns to %0d ns over %0d trials, %0d ns on code 8 after code 16",
                 latency_low, latency_high, latency_trials, LATENCY_MSB_NS);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #(2.0e6);
        $display("FAIL testbench timed out");
        $display("failures = %0d", failures + 1);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
