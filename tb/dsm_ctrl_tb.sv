// =============================================================================
// dsm_ctrl_tb.sv : self-checking bench of dsm_ctrl around the loop equations
// =============================================================================
// Compiled twice, on the RTL and on the synthesised sky130_fd_sc_hd netlist
// (benches/logic.py). A copy of the loop equations (model/loop.py) turns the
// test inputs into the comparator decision y, which the bench drives into the
// DUT 5 ns after each rising clock edge and holds through the cycle, as the
// comparator's latch does.
//
// The reference follows the documented behaviour, not the RTL's code:
//   dout      takes the y of its cycle at the falling edge; 0 while rst_n is low
//   int_rst   high from rst_n low until the second rising edge after the release
//   int_rstb  its complement
//   valid     high from the 64th rising edge after int_rstb rises (the 66th
//             after the release); low at once with rst_n
// The reference counts the rising edges seen since the release and compares
// that count with 2 and 66, where the RTL shifts a synchroniser and stops a
// 7-bit counter.
//
// Checks are made 20 ns after every rising and falling edge, 20 ns before
// every rising edge and 4 ns after every rst_n transition. A check that falls
// within 3 ns of a clock or rst_n edge is skipped, since the gate models
// switch 1 ns after their inputs. Every rst_n edge of the stimulus keeps at
// least 1.5 ns from a clock edge (no recovery or removal violation); the
// bench stops with $fatal if one does not.
//
// It prints exactly "failures = N" and "checks = N" at its end.

`timescale 1ns / 1ps

module dsm_ctrl_tb;

    // 256 kHz clock
    localparam real T     = 3906.25;
    localparam real F     = T / 2.0;      // falling edge after the rising edge
    localparam real YDLY  = 5.0;          // comparator decision after the rising edge
    localparam real CHK   = 20.0;         // check after (and before) an edge
    localparam real RCHK  = 4.0;          // check after an rst_n transition
    localparam real QUIET = 3.0;          // no check this close after any edge
    localparam real EDGE_MARGIN = 1.5;    // rst_n edges keep this far from clock edges

    localparam int RELEASE_EDGES = 2;     // int_rst falls at the 2nd rising edge
    localparam int SETTLE_EDGES  = 64;    // valid 64 edges after int_rstb rises

    // loop coefficients, FS units (model/loop.py)
    localparam real A1 = 0.25;
    localparam real A2 = 0.5;
    localparam real R  = 0.5;

    localparam int LAST_CYCLE = 3700;
    localparam int MAX_REPORTS = 30;

    logic clk;
    logic rst_n;
    logic y;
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

    int failures = 0;
    int checks   = 0;
    bit armed    = 0;                     // checks start once rst_n is driven

    // --------------------------------------------------------------------------
    // Reference state
    // --------------------------------------------------------------------------
    int      cycle = 0;                   // index of the last rising edge
    int      edges_since_release = 0;     // rising edges with rst_n high since it rose
    logic    ref_dout = 1'b0;
    logic    y_cycle = 1'b1;              // decision of the current cycle
    real     x1 = 0.0, x2 = 0.0;          // loop states
    realtime t_clk = -1.0e9;              // last clock edge
    realtime t_rst = -1.0e9;              // last rst_n transition

    function automatic logic ref_int_rst();
        return !(rst_n === 1'b1) || edges_since_release < RELEASE_EDGES;
    endfunction

    function automatic logic ref_valid();
        return (rst_n === 1'b1) && edges_since_release >= RELEASE_EDGES + SETTLE_EDGES;
    endfunction

    // --------------------------------------------------------------------------
    // Test inputs, FS, by cycle
    // --------------------------------------------------------------------------
    //    1 ..  800  DC +0.5
    //  801 .. 1600  DC -0.7
    // 1601 .. 2900  slow sine, 0.6 FS, 400 cycles a period
    // 2901 .. 3700  step from -0.4 to +0.6 FS at cycle 3200
    function automatic real u_of(int n);
        if (n <= 800)  return 0.5;
        if (n <= 1600) return -0.7;
        if (n <= 2900) return 0.6 * $sin(2.0 * 3.14159265358979 * (n - 1601) / 400.0);
        if (n < 3200)  return -0.4;
        return 0.6;
    endfunction

    // --------------------------------------------------------------------------
    // Clock: rising edge of cycle n at n*T
    // --------------------------------------------------------------------------
    initial begin
        clk = 1'b0;
        #(F);
        forever begin
            #(F) clk = 1'b1;
            #(F) clk = 1'b0;
        end
    end

    // --------------------------------------------------------------------------
    // Reference model and comparator
    // --------------------------------------------------------------------------
    always @(posedge clk) begin : loop_model
        real yd, u, x1n, x2n;
        t_clk = $realtime;
        cycle = cycle + 1;
        if (rst_n === 1'b1 && edges_since_release < 1000000)
            edges_since_release = edges_since_release + 1;
        // y[n] = sign(x2[n]), zero taken as +1
        yd = (x2 >= 0.0) ? 1.0 : -1.0;
        u  = u_of(cycle);
        if (ref_int_rst()) begin
            // the integrators are held in reset through this cycle
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            x1n = x1 + A1 * (u - yd);
            x2n = x2 + A2 * (x1 - R * yd);
            x1  = x1n;
            x2  = x2n;
        end
        y_cycle = (yd > 0.0);
        y <= #(YDLY) (yd > 0.0);
        window_add(cycle, yd);
    end

    always @(negedge clk) begin
        t_clk = $realtime;
        if (rst_n === 1'b1) ref_dout = y_cycle;
    end

    always @(rst_n) begin
        t_rst = $realtime;
        edges_since_release = 0;
        if (rst_n !== 1'b1) begin
            // reset asserted: outputs at once, loop states cleared; y is held
            // by the comparator's latch until the next rising edge
            ref_dout = 1'b0;
            x1 = 0.0;
            x2 = 0.0;
        end
        if (clock_edge_near($realtime))
            $fatal(1, "stimulus: rst_n edge at %t within %0.1f ns of a clock edge", $realtime, EDGE_MARGIN);
    end

    function automatic bit clock_edge_near(realtime t);
        real phase;
        if (t < T - EDGE_MARGIN) return 0;   // the first edge is the rise at T
        phase = t - F * $floor(t / F);        // time since the last clock edge
        return phase < EDGE_MARGIN || F - phase < EDGE_MARGIN;
    endfunction

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    task automatic check_one(string name, logic got, logic want, string where);
        checks = checks + 1;
        if (got !== want) begin
            failures = failures + 1;
            if (failures <= MAX_REPORTS)
                $display("FAIL %t cycle %0d (%s): %s = %b, expected %b",
                         $realtime, cycle, where, name, got, want);
        end
    endtask

    task automatic check_all(string where);
        if (!armed) return;
        if ($realtime - t_clk < QUIET || $realtime - t_rst < QUIET) return;
        check_one("dout",     dout,     ref_dout,     where);
        check_one("int_rst",  int_rst,  ref_int_rst(), where);
        check_one("int_rstb", int_rstb, !ref_int_rst(), where);
        check_one("valid",    valid,    ref_valid(),   where);
    endtask

    always @(posedge clk) #(CHK)     check_all("after rise");
    always @(posedge clk) #(T - CHK) check_all("before rise");
    always @(negedge clk) #(CHK)     check_all("after fall");
    always @(rst_n)       #(RCHK)    check_all("after rst_n");

    // the timing of the analog benches: rst_n released a quarter cycle after
    // the 4th rising edge, int_rst falls at the edge of cycle 6, valid rises
    // at the edge of cycle 70; held on the DUT and on the reference itself
    task automatic landmark(int n, string name, logic got, logic want);
        if (cycle != n) $fatal(1, "landmark at cycle %0d read at cycle %0d", n, cycle);
        check_one({name, " (landmark)"}, got, want, "landmark");
        if ((name == "int_rst" && ref_int_rst() !== want) || (name == "valid" && ref_valid() !== want))
            begin
                failures = failures + 1;
                $display("FAIL reference disagrees with the landmark %s at cycle %0d", name, n);
            end
    endtask

    initial begin
        wait (cycle == 5);  #(CHK + 1.0) landmark(5,  "int_rst", int_rst, 1'b1);
        wait (cycle == 6);  #(CHK + 1.0) landmark(6,  "int_rst", int_rst, 1'b0);
        wait (cycle == 69); #(CHK + 1.0) landmark(69, "valid",   valid,   1'b0);
        wait (cycle == 70); #(CHK + 1.0) landmark(70, "valid",   valid,   1'b1);
    end

    // --------------------------------------------------------------------------
    // The loop model itself: the mean of y over a quiet window of a DC input
    // must give that input (first-order residue 4 |x1| / N, under 0.01 here)
    // --------------------------------------------------------------------------
    localparam int NWIN = 3;
    int  win_first [NWIN] = '{100, 880, 3250};
    int  win_last  [NWIN] = '{499, 1279, 3649};
    real win_level [NWIN] = '{0.5, -0.7, 0.6};
    real win_sum   [NWIN] = '{0.0, 0.0, 0.0};
    int  win_count [NWIN] = '{0, 0, 0};
    int  win_resets[NWIN] = '{0, 0, 0};

    function automatic void window_add(int n, real yd);
        for (int k = 0; k < NWIN; k++)
            if (n >= win_first[k] && n <= win_last[k]) begin
                win_sum[k]   = win_sum[k] + yd;
                win_count[k] = win_count[k] + 1;
                if (ref_int_rst()) win_resets[k] = win_resets[k] + 1;
            end
    endfunction

    task automatic check_windows();
        real mean;
        for (int k = 0; k < NWIN; k++) begin
            checks = checks + 1;
            mean = win_count[k] > 0 ? win_sum[k] / win_count[k] : 1.0e9;
            if (win_count[k] != win_last[k] - win_first[k] + 1 || win_resets[k] != 0
                || mean - win_level[k] > 0.02 || win_level[k] - mean > 0.02) begin
                failures = failures + 1;
                $display("FAIL loop model: mean of y over cycles %0d..%0d is %f for %f FS (%0d cycles, %0d in reset)",
                         win_first[k], win_last[k], mean, win_level[k], win_count[k], win_resets[k]);
            end
        end
    endtask

    // --------------------------------------------------------------------------
    // rst_n stimulus
    // --------------------------------------------------------------------------
    // A pulse is placed by its cycle, its start relative to that cycle's rising
    // edge and its width, all in ns. The catalogue of pulses shorter than a
    // cycle, placed away from and near the clock edges:
    task automatic pulse_kind(input int kind, output real start, output real width, output string what);
        case (kind)
            0:  begin start = 0.1 * T;      width = 0.2 * T;        what = "away, between rise and fall"; end
            1:  begin start = 0.6 * T;      width = 0.3 * T;        what = "away, between fall and rise"; end
            2:  begin start = -0.3 * T;     width = 0.6 * T;        what = "across a rising edge"; end
            3:  begin start = 0.3 * T;      width = 0.4 * T;        what = "across a falling edge"; end
            4:  begin start = -0.4 * T;     width = 0.4 * T - 2.0;  what = "released 2 ns before a rising edge"; end
            5:  begin start = -0.4 * T;     width = 0.4 * T + 2.0;  what = "released 2 ns after a rising edge"; end
            6:  begin start = -2.0;         width = 0.3 * T;        what = "asserted 2 ns before a rising edge"; end
            7:  begin start = 2.0;          width = 0.3 * T;        what = "asserted 2 ns after a rising edge"; end
            8:  begin start = F - 2.0;      width = 0.3 * T;        what = "asserted 2 ns before a falling edge"; end
            9:  begin start = F + 2.0;      width = 0.3 * T;        what = "asserted 2 ns after a falling edge"; end
            10: begin start = F - 0.3 * T;  width = 0.3 * T - 2.0;  what = "released 2 ns before a falling edge"; end
            11: begin start = F - 0.3 * T;  width = 0.3 * T + 2.0;  what = "released 2 ns after a falling edge"; end
            12: begin start = 0.7 * T;      width = 6.0;            what = "6 ns, away"; end
            13: begin start = -3.0;         width = 6.0;            what = "6 ns, across a rising edge"; end
            14: begin start = F - 3.0;      width = 6.0;            what = "6 ns, across a falling edge"; end
            15: begin start = 0.02 * T;     width = 0.95 * T;       what = "0.95 cycle"; end
            default: $fatal(1, "no pulse kind %0d", kind);
        endcase
    endtask

    localparam int KINDS = 16;

    task automatic pulse(int n, real start, real width);
        realtime t;
        t = n * T + start;
        if (t < $realtime) $fatal(1, "stimulus: pulse at cycle %0d is out of order", n);
        #(t - $realtime) rst_n = 1'b0;
        #(width)         rst_n = 1'b1;
    endtask

    task automatic catalogue(int first, int spacing);
        real start, width;
        string what;
        for (int k = 0; k < KINDS; k++) begin
            pulse_kind(k, start, width, what);
            pulse(first + k * spacing, start, width);
        end
    endtask

    initial begin
        y     = 1'b1;
        rst_n = 1'bx;
        // rst_n low from the start (an x to 0 edge, so that the RTL's
        // asynchronous reset acts), released a quarter cycle after the 4th
        // rising edge, as in the analog benches
        #1.0 rst_n = 1'b0;
        armed = 1;
        #(4.25 * T - $realtime) rst_n = 1'b1;

        // DC +0.5: a reset of several cycles in the middle of the run, then
        // the catalogue 3 cycles apart (each pulse lands in the release or
        // the count of the one before)
        pulse(520, 0.3 * T, 3.4 * T);
        catalogue(600, 3);

        // DC -0.7: a reset at the input's change, then the catalogue 17
        // cycles apart (each lands in the count)
        pulse(801, 0.25 * T, 3.0 * T);
        catalogue(1300, 17);

        // sine: a reset at the start, then the catalogue 72 cycles apart
        // (each lands with valid high)
        pulse(1601, 0.25 * T, 3.0 * T);
        catalogue(1700, 72);

        // step: a reset at the start, the catalogue 2 cycles apart (each lands
        // in the release of the one before), then a run of 700 cycles through
        // the step, and one more long reset near the end
        pulse(2901, 0.25 * T, 3.0 * T);
        catalogue(2950, 2);
        pulse(3660, 0.8 * T, 2.5 * T);

        #((LAST_CYCLE + 0.9) * T - $realtime);
        check_windows();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
