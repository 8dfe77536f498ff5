`timescale 1ns/1ps

// Single input and output vectors for ngspice d_cosim keep the bit order fixed whatever a simulator does with port order.
// d_cosim maps the first element of each vector to the most significant bit.
module firdac_sr_cosim (
    input  logic [2:0]  in,
    output logic [23:0] out
);

    logic [11:0] q;
    logic [11:0] qn;

    firdac_sr shift_register (
        .clk  (in[2]),
        .rst_n(in[1]),
        .d    (in[0]),
        .q    (q),
        .qn   (qn)
    );

    assign out = {q, qn};

endmodule
