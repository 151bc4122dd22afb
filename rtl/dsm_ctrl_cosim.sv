// =============================================================================
// dsm_ctrl_cosim.sv : dsm_ctrl with one vector a direction for d_cosim
// =============================================================================
// d_cosim takes the ports of the top module in order and the bits of each
// from the top down, so the SPICE instance lists {y, rst_n, clk} and
// {int_rstb, int_rst, valid, dout}. This file goes first on the Icarus
// command line, so that dsm_ctrl takes its time unit.

`timescale 1ns / 1ps

module dsm_ctrl_cosim (
    input  logic [2:0] in_bits,
    output logic [3:0] out_bits
);

    dsm_ctrl core (
        .clk      (in_bits[0]),
        .rst_n    (in_bits[1]),
        .y        (in_bits[2]),
        .dout     (out_bits[0]),
        .valid    (out_bits[1]),
        .int_rst  (out_bits[2]),
        .int_rstb (out_bits[3])
    );

endmodule
