`timescale 1ns / 1ps

module tb_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       trim_start = 1'bx;
    logic       trim_high = 1'bx;
    logic       fuse_valid = 1'bx;
    logic [4:0] fuse_code = 5'bx;
    logic [4:0] code;
    logic       trim_en, trim_done, trim_range;

    int unknown_outputs = 0;

    pa60_trim dut (.*);

    always #50 clk = ~clk;

    function automatic int unknown_bits(input logic [7:0] outputs);
        int count = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    // inputs stay unknown while reset is asserted, and the outputs must not follow them
    initial begin
        #120 rst_n = 1'b0;
        #230;
        unknown_outputs += unknown_bits({code, trim_en, trim_done, trim_range});

        trim_start = 1'b0;
        trim_high = 1'b0;
        fuse_valid = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(negedge clk);
        unknown_outputs += unknown_bits({code, trim_en, trim_done, trim_range});
        if (code !== 5'd16 || trim_en !== 1'b0 || trim_done !== 1'b0 || trim_range !== 1'b0)
            $display("reset state differs: code %b trim_en %b trim_done %b trim_range %b",
                     code, trim_en, trim_done, trim_range);

        // fuse loaded after reset, with the fuse inputs unknown until then
        fuse_code = 5'd9;
        fuse_valid = 1'b1;
        repeat (4) @(negedge clk);
        unknown_outputs += unknown_bits({code, trim_en, trim_done, trim_range});
        if (code !== 5'd9)
            $display("fuse not loaded: code %b", code);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
