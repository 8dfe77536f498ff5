`timescale 1ns/1ps

// Feeds a file of decisions through firdac_digital and writes every word flagged valid, for Verilator (--binary --timing)
module firdac_digital_stream;

    import firdac_digital_pkg::*;

    localparam realtime HALF_PERIOD = 81.38ns;

    logic                         clk = 1'b1;
    logic                         rst_n = 1'b0;
    logic                         chop_en = 1'b0;
    logic                         d = 1'b0;
    // the taps and the chop clock are not used here
    /* verilator lint_off UNUSEDSIGNAL */
    logic [11:0]                  q;
    logic [11:0]                  qn;
    logic                         chop;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [WORD_WIDTH-1:0] word;
    logic                         valid;
    logic                         rst_sync_n;

    firdac_digital dut (.clk, .rst_n, .chop_en, .d, .q, .qn, .word, .valid, .rst_sync_n, .chop);

    int words_file;
    int words;
    int bits;

    // read half a clock after the word changed
    always @(negedge clk) begin
        if (valid) begin
            $fdisplay(words_file, "%0d", word);
            words <= words + 1;
        end
    end

    initial begin
        string bits_path;
        string words_path;
        int bits_file;
        int character;
        bit released;

        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "usage: +bits=FILE +words=FILE");
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0)
            $fatal(1, "cannot read %s", bits_path);
        bits = 0;
        words_file = $fopen(words_path, "w");
        if (words_file == 0)
            $fatal(1, "cannot write %s", words_path);

        // two clocks in reset, released 30 ns after a rising edge, not timed to the clock
        repeat (2) begin
            #(HALF_PERIOD) clk = 1'b0;
            #(HALF_PERIOD) clk = 1'b1;
        end
        #30ns rst_n = 1'b1;
        #(HALF_PERIOD - 30ns);

        // The loop starts with the synchronised release, so the first decision is taken on the rising
        // edge after rst_sync_n rises. Each decision reaches d just after its rising edge, as from the
        // comparator.
        do begin
            clk = 1'b0;
            #1ns released = rst_sync_n;
            #(HALF_PERIOD - 1ns) clk = 1'b1;
            if (!released)
                #(HALF_PERIOD);
        end while (!released);
        forever begin
            character = $fgetc(bits_file);
            if (character < 0)
                break;
            if (character == "\n")
                continue;
            if (character != "0" && character != "1")
                $fatal(1, "%s: character %0d is not a decision", bits_path, bits + 1);
            bits++;

            #1ns d = (character == "1");
            #(HALF_PERIOD - 1ns) clk = 1'b0;
            #(HALF_PERIOD) clk = 1'b1;
        end
        #(HALF_PERIOD) clk = 1'b0;
        #1ns;

        $fclose(bits_file);
        $fclose(words_file);
        $display("stream_bits = %0d", bits);
        $display("stream_words = %0d", words);
        $finish;
    end

endmodule
