// =============================================================================
// sinc3_tb.sv : self-checking bench of sinc3 against the model's cases
// =============================================================================
// A case that can't be read stops the bench with $fatal before any figure is
// printed, so a lost or garbled case can't pass as fewer checks.

`timescale 1ns / 1ps

module sinc3_tb;

    localparam real T   = 3906.25;
    localparam real F   = T / 2.0;
    localparam real CHK = 20.0;           // look this long after an edge

    localparam int MAX_REPORTS = 30;

    logic        clk   = 1'b0;
    logic        rst_n = 1'bx;
    logic        dout  = 1'b0;
    logic        valid = 1'b0;
    logic [1:0]  ratio = 2'd0;

    `include "sinc3_dut.svh"

    int failures = 0;
    int checks   = 0;
    int cycles   = 0;

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    string case_name;
    int    line_number;

    task automatic report(string what);
        failures = failures + 1;
        if (failures <= MAX_REPORTS)
            $display("FAIL %s line %0d (%s): %s", case_name, line_number, $sformatf("%0t", $realtime), what);
    endtask

    task automatic check_word(logic [25:0] want);
        checks = checks + 1;
        if (word !== want)
            report($sformatf("word = %0d (%b), expected %0d", $signed(word), word, $signed(want)));
    endtask

    task automatic check_flag(string where, logic want);
        checks = checks + 1;
        if (word_valid !== want)
            report($sformatf("word_valid %s = %b, expected %b", where, word_valid, want));
    endtask

    // --------------------------------------------------------------------------
    // One cycle
    // --------------------------------------------------------------------------
    // Inputs change at the falling edge, as dout does from dsm_ctrl. After the
    // fall word_valid is also held to the flag of the rising edge before,
    // gated by the new valid and rst_n, since it must fall at once with valid.
    logic flag_before = 1'b0;

    task automatic one_cycle(int in_rst_n, int in_valid, int in_ratio, int in_dout,
                            int want_word, int want_flag);
        #(cycles * T - $realtime);
        clk   = 1'b0;
        rst_n = in_rst_n[0];
        valid = in_valid[0];
        ratio = in_ratio[1:0];
        dout  = in_dout[0];
        if (cycles > 0) begin
            #(CHK);
            check_flag("after the fall", flag_before && in_valid[0] && in_rst_n[0]);
        end

        #(cycles * T + F - $realtime) clk = 1'b1;
        #(CHK);
        check_word(want_word[25:0]);
        check_flag("after the rise", want_flag[0]);
        flag_before = want_flag[0];
        cycles      = cycles + 1;
    endtask

    // --------------------------------------------------------------------------
    // Case files
    // --------------------------------------------------------------------------
    task automatic run_case(string folder, string name);
        int    file, fields, rows;
        int    in_rst_n, in_valid, in_ratio, in_dout, want_word, want_flag;
        string line, written;

        case_name   = name;
        line_number = 0;
        rows        = 0;
        file = $fopen({folder, "/", name}, "r");
        if (file == 0) $fatal(1, "no case file %s/%s", folder, name);
        while ($fgets(line, file)) begin
            line_number = line_number + 1;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            // %d takes x and z digits, so the line must also read back as written
            fields = $sscanf(line, "%d %d %d %d %d %d",
                             in_rst_n, in_valid, in_ratio, in_dout, want_word, want_flag);
            written = $sformatf("%0d %0d %0d %0d %0d %0d\n",
                                in_rst_n, in_valid, in_ratio, in_dout, want_word, want_flag);
            if (fields != 6 || line != written
                || in_rst_n > 1 || in_valid > 1 || in_ratio > 3 || in_dout > 1 || want_flag > 1
                || in_rst_n < 0 || in_valid < 0 || in_ratio < 0 || in_dout < 0 || want_flag < 0)
                $fatal(1, "%s line %0d garbled: %s", name, line_number, line);
            if (rows == 0 && in_rst_n != 0)
                $fatal(1, "%s does not start in reset", name);
            one_cycle(in_rst_n, in_valid, in_ratio, in_dout, want_word, want_flag);
            rows = rows + 1;
        end
        $fclose(file);
        if (rows == 0) $fatal(1, "%s holds no cycle", name);
        $display("%s: %0d cycles", name, rows);
    endtask

    initial begin
        string folder, line, name;
        int    index, count;

        $timeformat(-9, 3, " ns", 0);
        if (!$value$plusargs("cases=%s", folder)) $fatal(1, "no +cases=DIR");
        index = $fopen({folder, "/sinc3_index.txt"}, "r");
        if (index == 0) $fatal(1, "no sinc3_index.txt in %s", folder);

        count = 0;
        while ($fgets(line, index)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            if ($sscanf(line, "%s", name) != 1) $fatal(1, "garbled index line: %s", line);
            run_case(folder, name);
            count = count + 1;
        end
        $fclose(index);
        if (count == 0) $fatal(1, "the index lists no case");

        $display("cases = %0d", count);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
