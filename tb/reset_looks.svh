// =============================================================================
// reset_looks.svh : the reset and the looks of a reset test
// =============================================================================
// The first look is 1 ns in, before any clock edge. rst_n goes low a quarter
// cycle in and is released a quarter cycle after edge RELEASE_CYCLE; the
// outputs are then looked at 4 ns after the release, 20 ns after every clock
// edge and 20 ns before every rising edge for LOOK_CYCLES cycles. The
// including bench declares T, F, CHK, RELEASE_CYCLE, LOOK_CYCLES, OUTPUTS,
// rst_n, looks, unknown_after, unknown_now() and look(), and runs the clock.

    initial begin
        logic [OUTPUTS-1:0] at_start;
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
        $display("unknown_before_reset = %0d", $countones(at_start));
        $display("unknown_outputs = %0d", $countones(unknown_after));
        $finish;
    end
