`timescale 1ns/1ps

// Reset test of firdac_digital for Icarus: every input unknown, then reset
module firdac_digital_reset;

    import firdac_digital_pkg::*;

    localparam realtime HALF_PERIOD = 81.38ns;
    localparam int OUTPUTS = 24 + WORD_WIDTH + 1;

    logic                         clk = 1'bx;
    logic                         rst_n = 1'bx;
    logic                         d = 1'bx;
    logic [11:0]                  q;
    logic [11:0]                  qn;
    logic signed [WORD_WIDTH-1:0] word;
    logic                         valid;

    firdac_digital dut (.clk, .rst_n, .d, .q, .qn, .word, .valid);

    wire  [OUTPUTS-1:0] outputs = {q, qn, word, valid};

    // output bits that were x or z at any check
    logic [OUTPUTS-1:0] unknown = '0;

    task automatic check();
        #1ns;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        #(HALF_PERIOD);

        // reset with the clock and data still unknown
        rst_n = 1'b0;
        check();

        // reset must hold while an unknown bit is clocked
        repeat (3) begin
            #(HALF_PERIOD) clk = 1'b0;
            check();
            #(HALF_PERIOD) clk = 1'b1;
            check();
        end

        // release just after a falling edge, data still unknown
        #(HALF_PERIOD) clk = 1'b0;
        #2ns rst_n = 1'b1;
        check();
        #(HALF_PERIOD) clk = 1'b1;
        check();

        // Known data from here on. A decimator register that missed the reset shows in the
        // words, so we run three of them.
        for (int cycle = 0; cycle < 3 * DECIMATION; cycle++) begin
            d = cycle[0] ^ cycle[3];
            #(HALF_PERIOD) clk = 1'b0;
            check();
            #(HALF_PERIOD) clk = 1'b1;
            check();
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
