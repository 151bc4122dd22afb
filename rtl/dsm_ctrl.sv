// =============================================================================
// dsm_ctrl.sv : modulator output register and reset control
// =============================================================================

module dsm_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic y,
    output logic dout,
    output logic int_rst,
    output logic int_rstb
);

    logic [1:0] release_sync;

    // bit register, falling edge (y is settled through phase 2)
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) dout <= 1'b0;
        else        dout <= y;

    // reset asserted at once, released on the second rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign int_rstb = release_sync[1];
    assign int_rst  = ~release_sync[1];

endmodule
