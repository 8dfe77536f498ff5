`timescale 1ns/1ps

// Constants of the digital block
// the loop's logic alone uses only the chop constant
/* verilator lint_off UNUSEDPARAM */
package firdac_digital_pkg;

    // sinc-cubed decimator
    localparam int DECIMATION = 32;
    localparam int ORDER = 3;

    // The +1/-1 input takes two bits and the gain of DECIMATION ** ORDER adds ORDER log2 DECIMATION more,
    // so +32768 still fits and the wrapping integrators stay exact.
    localparam int WORD_WIDTH = 2 + ORDER * $clog2(DECIMATION);

    // Each word's window spans ORDER words of decisions, so the first ORDER words after reset are partial sums.
    localparam int PARTIAL_WORDS = ORDER;

    // chop clock at fs/24, whose edges at fs/12 fall on the nulls of the 12-tap FIR DAC
    localparam int CHOP_DIVISION = 24;

endpackage
/* verilator lint_on UNUSEDPARAM */
