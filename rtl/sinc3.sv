// =============================================================================
// sinc3.sv : sinc3 decimator of the modulator bitstream
// =============================================================================

module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dout,
    input  logic        valid,
    input  logic [1:0]  ratio,
    output logic [25:0] word,
    output logic        word_valid
);

    // All ones at R = 256 give +2^24, which needs 26 bits: a 25-bit word
    // wraps it to -2^24, the wrong end of the loop current.
    localparam int WIDTH = 26;

    logic [WIDTH-1:0] i1, i2, i3;
    logic [WIDTH-1:0] z1, z2, z3;
    logic [7:0]       count;
    logic [1:0]       words_made;
    logic             settled_word;
    logic [1:0]       held_ratio;
    logic             ratio_held;

    // input as +1 or -1
    logic [WIDTH-1:0] x;
    assign x = {{(WIDTH - 1){~dout}}, 1'b1};

    // integrator chain, modulo 2^26
    logic [WIDTH-1:0] i1_next, i2_next, i3_next;
    assign i1_next = i1 + x;
    assign i2_next = i2 + i1_next;
    assign i3_next = i3 + i2_next;

    // combs on the new i3
    logic [WIDTH-1:0] c1, c2, c3;
    assign c1 = i3_next - z1;
    assign c2 = c1 - z2;
    assign c3 = c2 - z3;

    // last count of a word
    logic [7:0] last_count;
    always_comb
        case (ratio)
            2'd1:    last_count = 8'd127;
            2'd2:    last_count = 8'd255;
            default: last_count = 8'd63;
        endcase

    logic word_end;
    assign word_end = count == last_count;

    // held ratio
    // The first edge after the reset has no held ratio to compare with, so a
    // flag marks the held value as loaded. The flag loads rst_n, high out of
    // reset, in place of a constant 1, which would need the kit's tie cell.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held_ratio <= 2'd0;
            ratio_held <= 1'b0;
        end else begin
            held_ratio <= ratio;
            ratio_held <= rst_n;
        end

    // Any change of code clears, 0 to 3 too, though both give R = 64.
    logic clear;
    assign clear = !valid || (ratio_held && ratio != held_ratio);

    // integrators, combs and counters
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {i1, i2, i3, z1, z2, z3, word, count, words_made, settled_word} <= '0;
        else if (clear)
            {i1, i2, i3, z1, z2, z3, word, count, words_made, settled_word} <= '0;
        else begin
            i1 <= i1_next;
            i2 <= i2_next;
            i3 <= i3_next;
            if (word_end) begin
                z1           <= i3_next;
                z2           <= c1;
                z3           <= c2;
                word         <= c3;
                count        <= '0;
                words_made   <= words_made == 2'd3 ? 2'd3 : words_made + 2'd1;
                settled_word <= words_made >= 2'd2;
            end else begin
                count        <= count + 8'd1;
                settled_word <= 1'b0;
            end
        end

    // flag falls at once with valid
    assign word_valid = settled_word && valid;

endmodule
