`timescale 1ns/1ps

// Reset test of firdac_digital for Icarus: every input unknown, then reset
module firdac_digital_reset;

    import firdac_digital_pkg::*;

    localparam realtime HALF_PERIOD = 81.38ns;
    localparam int OUTPUTS = 24 + WORD_WIDTH + 3;

    logic                         clk = 1'bx;
    logic                         rst_n = 1'bx;
    logic                         chop_en = 1'bx;
    logic                         d = 1'bx;
    logic [11:0]                  q;
    logic [11:0]                  qn;
    logic signed [WORD_WIDTH-1:0] word;
    logic                         valid;
    logic                         rst_sync_n;
    logic                         chop;

    firdac_digital dut (.clk, .rst_n, .chop_en, .d, .q, .qn, .word, .valid, .rst_sync_n, .chop);

    wire  [OUTPUTS-1:0] outputs = {q, qn, word, valid, rst_sync_n, chop};

    // output bits that were x or z at any check
    logic [OUTPUTS-1:0] unknown = '0;
    int flagged = 0;

    task automatic check();
        #1ns;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    task automatic clock();
        #(HALF_PERIOD) clk = 1'b0;
        check();
        #(HALF_PERIOD) clk = 1'b1;
        check();
        if (valid === 1'b1)
            flagged++;
    endtask

    initial begin
        #(HALF_PERIOD);

        // reset with the clock, chop_en and data still unknown
        rst_n = 1'b0;
        check();

        // reset must hold while unknown bits are clocked
        repeat (3)
            clock();

        // Release between the edges with chop_en still unknown. The register takes its first bit two
        // falling edges later, so data is known from here on.
        #(HALF_PERIOD / 3) rst_n = 1'b1;
        d = 1'b0;
        check();
        #(HALF_PERIOD * 2 / 3);
        for (int cycle = 0; cycle < 3; cycle++) begin
            d = cycle[0];
            clock();
        end

        // Chopping from here on. A decimator register that missed the reset shows in the words, so
        // we run up to the first flagged word and one more.
        chop_en = 1'b1;
        for (int cycle = 0; cycle < (PARTIAL_WORDS + 2) * DECIMATION; cycle++) begin
            d = cycle[0] ^ cycle[3];
            clock();
        end

        // A register left unknown can also hide behind an if that takes an unknown condition as
        // false, which stops the decimator's strobe for good, so the flagged words are counted too.
        $display("reset_words = %0d", flagged);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
