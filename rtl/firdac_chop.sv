`timescale 1ns/1ps

// Chop clock of the first integrator, a divide-by-24 of clk that toggles every 12 rising edges. chop is a
// flop output, so it changes only just after a rising edge, and the analog chop driver adds the delay that
// puts the switch edges after the comparator's decision. chop_en comes through a two-flop synchroniser;
// while it is low chop stays low (both choppers straight), and when it rises the divider starts with a
// whole straight half-period.
module firdac_chop
    import firdac_digital_pkg::CHOP_DIVISION;
(
    input  logic clk,
    input  logic rst_n,
    input  logic chop_en,
    output logic chop
);

    localparam int HALF_PERIOD = CHOP_DIVISION / 2;
    localparam int COUNT_WIDTH = $clog2(HALF_PERIOD);
    localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(HALF_PERIOD - 1);

    logic [1:0] enable_sync;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[0], chop_en};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            chop <= 1'b0;
        end else if (!enable_sync[1]) begin
            count <= '0;
            chop <= 1'b0;
        end else begin
            count <= (count == LAST_COUNT) ? '0 : count + 1'b1;
            if (count == LAST_COUNT)
                chop <= ~chop;
        end
    end

endmodule
