// =============================================================================
// sinc3_reset_tb.sv : reset test of the synthesised sinc3 netlist
// =============================================================================
// The kit's functional flip-flops start at x. valid is held high before the
// reset so that word_valid shows its flag's x: unknown_before_reset must be 27
// (word and word_valid), or the test did not start from unknown states.

`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam real T   = 3906.25;
    localparam real F   = T / 2.0;
    localparam real CHK = 20.0;

    localparam int RELEASE_CYCLE = 4;     // released a quarter cycle after this edge
    localparam int SETTLE_EDGES  = 66;    // dsm_ctrl's valid, edges after the release
    localparam int LOOK_CYCLES   = SETTLE_EDGES + 4 * 64;
    localparam int OUTPUTS       = 27;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        dout  = 1'b0;
    logic        valid = 1'b1;
    logic [1:0]  ratio = 2'd0;

    `include "sinc3_dut.svh"

    initial $timeformat(-9, 3, " ns", 0);

    logic [OUTPUTS-1:0] unknown_after = '0;
    int looks = 0;
    int edges_since_release = 0;

    function automatic logic [OUTPUTS-1:0] unknown_now();
        logic [OUTPUTS-1:0] bits;
        for (int k = 0; k < 26; k++) bits[k] = $isunknown(word[k]);
        bits[26] = $isunknown(word_valid);
        return bits;
    endfunction

    task automatic look();
        logic [OUTPUTS-1:0] now;
        now = unknown_now();
        looks = looks + 1;
        if (now != '0)
            $display("unknown at %t: word %b word_valid %b", $realtime, word, word_valid);
        unknown_after = unknown_after | now;
    endtask

    // clock, rising edge of cycle n at n*T
    initial begin
        #(F);
        forever begin
            #(F) clk = 1'b1;
            #(F) clk = 1'b0;
        end
    end

    // dout at the falling edge, a pattern of 13 cycles with 8 ones
    int falls = 0;

    always @(negedge clk) begin
        falls = falls + 1;
        dout  = (falls * 8) % 13 < 8;
    end

    // valid as dsm_ctrl gives it: low with rst_n, high from the 66th rising
    // edge after the release
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            edges_since_release = edges_since_release + 1;
            if (edges_since_release == SETTLE_EDGES) valid <= #5.0 1'b1;
        end

    always @(negedge rst_n) begin
        valid = 1'b0;
        edges_since_release = 0;
    end

    `include "reset_looks.svh"

endmodule
