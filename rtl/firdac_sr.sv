`timescale 1ns/1ps

// Twelve-stage shift register that holds the last twelve comparator decisions for the FIR DAC taps.
// The comparator decides on the rising clock edge, so the register shifts on the falling edge, when q[0] takes d and every stage takes the one before it.
// The asynchronous active-low reset loads 1010_1010_1010, which puts the main DAC at mid-scale.
// qn is the complement of q because every tap has an inverter on each polarity.
module firdac_sr (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        d,
    output logic [11:0] q,
    output logic [11:0] qn
);

    localparam logic [11:0] MID_SCALE = 12'b1010_1010_1010;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= MID_SCALE;
        else
            q <= {q[10:0], d};
    end

    assign qn = ~q;

endmodule
