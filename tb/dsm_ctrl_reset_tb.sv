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

    function automatic int ones(bit [3:0] v);
        return v[0] + v[1] + v[2] + v[3];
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

    initial begin
        bit [3:0] at_start;
        #1.0 at_start = unknown_now();
        #(0.25 * T - $realtime) rst_n = 1'b0;
        #((RELEASE_CYCLE + 0.25) * T - $realtime) rst_n = 1'b1;
        #4.0 look();
        for (int n = RELEASE_CYCLE + 1; n <= RELEASE_CYCLE + LOOK_CYCLES; n++) begin
            #(n * T + CHK - $realtime)       look();    // after the rise
            #(n * T + F + CHK - $realtime)   look();    // after the fall
            #((n + 1) * T - CHK - $realtime) look();    // before the next rise
        end
        if (looks != 3 * LOOK_CYCLES + 1) $fatal(1, "reset test made %0d looks", looks);
        $display("unknown_before_reset = %0d", ones(at_start));
        $display("unknown_outputs = %0d", ones(unknown_after));
        $finish;
    end

endmodule
