`timescale 1ns / 1ps

module tb_pa60_trim;

    localparam real CLOCK_NS = 100.0;
    localparam real COMPARATOR_NS = 130.0;
    localparam real REFERENCE_UA = 4040.0;
    localparam int  SEARCH_CLOCKS = 24;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic       trim_high = 1'b0;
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

    // comparator output follows the code after its own latency
    always @(code or die_gain)
        trim_high <= #(COMPARATOR_NS) (replica_ua(code, die_gain) > REFERENCE_UA);

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    int enabled_clocks;
    always @(posedge clk)
        if (trim_en)
            enabled_clocks++;

    task automatic run_search(input real gain, input logic restart_midway, input string label);
        int expected;
        int waited;
        die_gain = gain;
        expected = sweep_code(gain);
        enabled_clocks = 0;
        repeat (3) @(negedge clk);
        trim_start = 1'b1;
        repeat (3) @(negedge clk);
        trim_start = 1'b0;
        if (restart_midway) begin
            repeat (6) @(negedge clk);
            trim_start = 1'b1;
            repeat (3) @(negedge clk);
            trim_start = 1'b0;
        end
        waited = 0;
        while (!trim_done && waited < 60) begin
            @(negedge clk);
            waited++;
        end
        check(trim_done, $sformatf("%s: trim_done never rose", label));
        check(code == expected, $sformatf("%s: code %0d, sweep %0d", label, code, expected));
        check(trim_range == (expected == 0 || expected == 31),
              $sformatf("%s: trim_range %b at code %0d", label, trim_range, expected));
        check(!trim_en && enabled_clocks == SEARCH_CLOCKS,
              $sformatf("%s: trim_en high for %0d clocks", label, enabled_clocks));
    endtask

    initial begin
        trim_high = 1'bx;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        check(code == 5'd16 && !trim_en && !trim_done && !trim_range, "reset state");

        // every target, the reference halfway between two codes
        for (int target = 0; target < 32; target++)
            run_search(REFERENCE_UA / (8.0 * (340.0 + 10.0 * (target + 0.5))), target % 5 == 2,
                       $sformatf("target %0d", target));

        // out of range both ways, and no reference at all
        run_search(3.0, 1'b0, "far above");
        run_search(0.5, 1'b0, "far below");
        run_search(1.0e6, 1'b0, "no reference");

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
