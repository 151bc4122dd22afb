// =============================================================================
// dsm_ctrl_reset_tb.sv : reset test of the synthesised dsm_ctrl netlist
// =============================================================================
// Compiled on the gate netlist with the kit's functional cell models, whose
// flip-flops start at x. rst_n is high and no clock edge has come at the first
// look, so every output is still unknown there (unknown_before_reset, which
// benches/logic.py requires to be 4: the test did start from unknown states).
// Then rst_n goes low a quarter cycle in, the clock runs with y toggling, and
// rst_n is released a quarter cycle after the 4th rising edge, as in the
// analog benches. From 4 ns after the release, dout, valid, int_rst and
// int_rstb are looked at 20 ns after every clock edge and 20 ns before every
// rising edge for 100 cycles; an output that is x or z at any look counts once.
//
// It prints "unknown_before_reset = N" and "unknown_outputs = N" (the outputs
// still unknown after the reset, 0 to 4).

`timescale 1ns / 1ps

module dsm_ctrl_reset_tb;

    localparam real T    = 3906.25;
    localparam real F    = T / 2.0;
    localparam real CHK  = 20.0;
    localparam int  RELEASE_CYCLE = 4;    // released a quarter cycle after this edge
    localparam int  LOOK_CYCLES   = 100;
    localparam int  OUTPUTS       = 4;    // dout, valid, int_rst, int_rstb

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic y = 1'b0;
    wire  dout, valid, int_rst, int_rstb;

    dsm_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .y        (y),
        .dout     (dout),
        .valid    (valid),
        .int_rst  (int_rst),
        .int_rstb (int_rstb)
    );

    initial $timeformat(-9, 3, " ns", 0);

    bit [3:0] unknown_after = 4'b0;       // dout, valid, int_rst, int_rstb
    int looks = 0;

    function automatic bit [3:0] unknown_now();
        return {$isunknown(dout), $isunknown(valid), $isunknown(int_rst), $isunknown(int_rstb)};
    endfunction

    task automatic look();
        bit [3:0] now;
        now = unknown_now();
        looks = looks + 1;
        if (now != 4'b0)
            $display("unknown at %t: dout %b valid %b int_rst %b int_rstb %b",
                     $realtime, dout, valid, int_rst, int_rstb);
        unknown_after = unknown_after | now;
    endtask

    // rising edge of cycle n at n*T; y toggles 5 ns after each rising edge
    initial begin
        #(F);
        forever begin
            #(F) clk = 1'b1;
            #5.0 y = ~y;
            #(F - 5.0) clk = 1'b0;
        end
    end

    `include "reset_looks.svh"

endmodule
