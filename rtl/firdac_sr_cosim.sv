`timescale 1ns/1ps

// Single input and output vectors for ngspice d_cosim keep the bit order fixed whatever a simulator does with port order.
// d_cosim maps the first element of each vector to the most significant bit.
module firdac_sr_cosim (
    input  logic [3:0]  in,
    output logic [25:0] out
);

    logic [11:0] q;
    logic [11:0] qn;
    logic        rst_sync_n;
    logic        chop;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        sample_rst_n;
    /* verilator lint_on UNUSEDSIGNAL */

    // the decimator acts on nothing in a transistor run, so only the loop's logic is here
    firdac_loop_logic loop_logic (
        .clk         (in[3]),
        .rst_n       (in[2]),
        .chop_en     (in[1]),
        .d           (in[0]),
        .q           (q),
        .qn          (qn),
        .rst_sync_n  (rst_sync_n),
        .chop        (chop),
        .sample_rst_n(sample_rst_n)
    );

    assign out = {q, qn, rst_sync_n, chop};

endmodule
