`timescale 1ns / 1ps

module pa60_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       trim_high,
    input  logic       fuse_valid,
    input  logic [4:0] fuse_code,
    output logic [4:0] code,
    output logic       trim_en,
    output logic       trim_done,
    output logic       trim_range
);

    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam logic [2:0] WAKE = 3'd5;

    logic       start_meta, start_sync, start_last;
    logic       high_meta, high_sync;
    logic       fuse_meta, fuse_sync;
    logic       searching;
    logic [2:0] bit_index;
    logic [1:0] phase;
    logic [4:0] decided;

    // synchronizers
    // start flops reset high, so a trim_start held high through reset is not an edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
            high_meta  <= 1'b0;
            high_sync  <= 1'b0;
            fuse_meta  <= 1'b0;
            fuse_sync  <= 1'b0;
        end else begin
            start_meta <= trim_start;
            start_sync <= start_meta;
            start_last <= start_sync;
            high_meta  <= trim_high;
            high_sync  <= high_meta;
            fuse_meta  <= fuse_valid;
            fuse_sync  <= fuse_meta;
        end
    end

    // trial bit cleared when the replica runs above the reference
    always_comb begin
        decided = code;
        if (high_sync && bit_index != WAKE)
            decided[bit_index] = 1'b0;
    end

    // successive approximation, four clocks a bit
    // phase 3 reads high_sync, which holds trim_high as it was two clocks after the code changed.
    // The first four clocks only power up the replica and comparator, with the first trial code applied.
    // fuse_code is not synchronized. It is read only while fuse_sync is high, two clocks after
    // fuse_valid rose, and must hold until two clocks after fuse_valid falls.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= RESET_CODE;
            trim_en    <= 1'b0;
            trim_done  <= 1'b0;
            trim_range <= 1'b0;
            searching  <= 1'b0;
            bit_index  <= 3'd4;
            phase      <= 2'd0;
        end else if (!searching) begin
            if (start_sync && !start_last) begin
                code       <= 5'b10000;
                trim_en    <= 1'b1;
                trim_done  <= 1'b0;
                trim_range <= 1'b0;
                searching  <= 1'b1;
                bit_index  <= WAKE;
                phase      <= 2'd0;
            end else if (fuse_sync) begin
                code <= fuse_code;
            end
        end else begin
            phase <= phase + 2'd1;
            if (phase == 2'd3) begin
                if (bit_index == WAKE) begin
                    bit_index <= 3'd4;
                end else if (bit_index == 3'd0) begin
                    code       <= fuse_sync ? fuse_code : decided;
                    trim_en    <= 1'b0;
                    trim_done  <= 1'b1;
                    trim_range <= (decided == 5'd0) || (decided == 5'd31);
                    searching  <= 1'b0;
                end else begin
                    code            <= decided | (5'b00001 << (bit_index - 3'd1));
                    bit_index       <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
