// =============================================================================
// dsm_ctrl.sv : output register, reset control and settling flag
// =============================================================================

module dsm_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic y,
    output logic dout,
    output logic valid,
    output logic int_rst,
    output logic int_rstb
);

    logic [1:0] release_sync;
    logic [6:0] settle_count;

    // bit register, falling edge (y is settled through phase 2)
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) dout <= 1'b0;
        else        dout <= y;

    // reset asserted at once, released on the second rising edge
    // The first stage loads rst_n, which is high whenever the stage is out of
    // reset, in place of a constant 1. A constant needs the kit's tie cell,
    // whose unused second output stays unconnected and unannotated in timing.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], rst_n};

    assign int_rstb = release_sync[1];
    assign int_rst  = ~release_sync[1];

    // settling count, 64 rising edges after the release; bit 6 is the flag
    // and stops the count, so the counter is quiet for the rest of the run
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                        settle_count <= 7'd0;
        else if (int_rstb && !valid)      settle_count <= settle_count + 7'd1;

    assign valid = settle_count[6];

endmodule
