// =============================================================================
// sinc3_dut.svh : sinc3's outputs and instance, shared by its benches
// =============================================================================
// The including bench declares clk, rst_n, dout, valid and ratio with the
// start values that its test needs; its compile names tb/ with -I.

    wire [25:0] word;
    wire        word_valid;

    sinc3 dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .dout       (dout),
        .valid      (valid),
        .ratio      (ratio),
        .word       (word),
        .word_valid (word_valid)
    );
