// =============================================================================
// sinc3_activity_tb.sv : switching activity of the routed sinc3 netlist
// =============================================================================

`timescale 1ns / 1ps

module sinc3_activity_tb;

    localparam real PERIOD = 3906.25;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       dout  = 1'b0;
    logic       valid = 1'b0;
    logic [1:0] ratio = 2'd0;

    `include "sinc3_dut.svh"

    string   inputs_file, vcd_file;
    int      file, cycle, window_start, words;
    int      reset_value, valid_value, ratio_value, dout_value;
    longint  word_sum;

    always #(PERIOD / 2.0) clk = ~clk;

    // Flagged words seen at the falling edge, before the next inputs
    task automatic take_word();
        if (word_valid === 1'b1) begin
            words++;
            word_sum += $signed(word);
        end
    endtask

    // Inputs on the falling edge, as dsm_ctrl drives them
    // Each line of the inputs file holds rst_n, valid, ratio and dout of one
    // cycle. The dump starts at the cycle window_start.
    initial begin
        if (!$value$plusargs("inputs=%s", inputs_file) || !$value$plusargs("vcd=%s", vcd_file)
                || !$value$plusargs("window_start=%d", window_start)) begin
            $display("error: +inputs, +vcd and +window_start are needed");
            $finish;
        end
        file = $fopen(inputs_file, "r");
        if (file == 0) begin
            $display("error: cannot read %s", inputs_file);
            $finish;
        end
        $dumpfile(vcd_file);

        cycle    = 0;
        words    = 0;
        word_sum = 0;
        while ($fscanf(file, "%d %d %d %d\n", reset_value, valid_value, ratio_value, dout_value) == 4) begin
            @(negedge clk);
            take_word();
            rst_n = reset_value[0];
            valid = valid_value[0];
            ratio = ratio_value[1:0];
            dout  = dout_value[0];
            if (cycle == window_start)
                $dumpvars(0, dut);
            cycle++;
        end
        @(negedge clk);
        take_word();
        $fclose(file);

        if (cycle <= window_start) begin
            $display("error: %0d cycles end before the window at cycle %0d", cycle, window_start);
            $finish;
        end
        $display("cycles = %0d", cycle);
        $display("words = %0d", words);
        $display("word_sum = %0d", word_sum);
        $finish;
    end

endmodule
