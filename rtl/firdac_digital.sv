`timescale 1ns/1ps

// Digital block: reset synchroniser, tap shift register, chop clock and the decimator of the modulator bit
module firdac_digital
    import firdac_digital_pkg::*;
(
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         chop_en,
    input  logic                         d,
    output logic [11:0]                  q,
    output logic [11:0]                  qn,
    output logic signed [WORD_WIDTH-1:0] word,
    output logic                         valid,
    output logic                         rst_sync_n,
    output logic                         chop
);

    logic sample_rst_n;

    firdac_loop_logic loop_logic (
        .clk,
        .rst_n,
        .chop_en,
        .d,
        .q,
        .qn,
        .rst_sync_n,
        .chop,
        .sample_rst_n
    );

    // dout is q[0]
    firdac_decimator decimator (
        .clk,
        .rst_n(sample_rst_n),
        .din  (q[0]),
        .word,
        .valid
    );

endmodule
