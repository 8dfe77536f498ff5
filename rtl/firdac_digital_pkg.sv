`timescale 1ns/1ps

// Constants of the digital block
package firdac_digital_pkg;

    // sinc-cubed decimator
    localparam int DECIMATION = 32;
    localparam int ORDER = 3;

    // The +1/-1 input takes two bits and the gain of DECIMATION ** ORDER adds ORDER log2 DECIMATION more,
    // so +32768 still fits and the wrapping integrators stay exact.
    localparam int WORD_WIDTH = 2 + ORDER * $clog2(DECIMATION);

endpackage
