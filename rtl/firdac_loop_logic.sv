`timescale 1ns/1ps

// The part of the digital block that acts on the analog loop: reset synchroniser, tap shift register and
// chop clock. The transistor runs co-simulate exactly this module.
module firdac_loop_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        chop_en,
    input  logic        d,
    output logic [11:0] q,
    output logic [11:0] qn,
    output logic        rst_sync_n,
    output logic        chop,
    output logic        sample_rst_n
);

    firdac_reset_sync reset_sync (
        .clk,
        .rst_n,
        .rst_sync_n,
        .sample_rst_n
    );

    firdac_sr shift_register (
        .clk,
        .rst_n(rst_sync_n),
        .d,
        .q,
        .qn
    );

    firdac_chop chop_clock (
        .clk,
        .rst_n(sample_rst_n),
        .chop_en,
        .chop
    );

endmodule
