`timescale 1ns/1ps

// Reset synchroniser of the digital block. rst_n may come from a pin that is not timed to clk, so it is
// asserted at once and released through two flops on the falling edge, the shift register's edge. That
// release leaves the block as rst_sync_n for the integrators' reset switches. One more flop on the rising
// edge after it releases the rising-edge logic, so the decimator's first sample is the first decision
// taken after the release.
module firdac_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n,
    output logic sample_rst_n
);

    logic [1:0] falling_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            falling_sync <= '0;
        else
            falling_sync <= {falling_sync[0], 1'b1};
    end

    assign rst_sync_n = falling_sync[1];

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            sample_rst_n <= 1'b0;
        else
            sample_rst_n <= 1'b1;
    end

endmodule
