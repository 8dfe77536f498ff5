`timescale 1ns/1ps

// Digital block: the tap shift register and the decimator of its output bit
module firdac_digital
    import firdac_digital_pkg::*;
(
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         d,
    output logic [11:0]                  q,
    output logic [11:0]                  qn,
    output logic signed [WORD_WIDTH-1:0] word,
    output logic                         valid
);

    firdac_sr shift_register (
        .clk,
        .rst_n,
        .d,
        .q,
        .qn
    );

    // dout is q[0]
    firdac_decimator decimator (
        .clk,
        .rst_n,
        .din  (q[0]),
        .word,
        .valid
    );

endmodule
