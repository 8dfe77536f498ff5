`timescale 1ns/1ps

// Reset test of firdac_sr for Icarus: every input unknown, then reset
module firdac_sr_reset;

    localparam realtime HALF_PERIOD = 81.38ns;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        d = 1'bx;
    logic [11:0] q;
    logic [11:0] qn;

    firdac_sr dut (.clk, .rst_n, .d, .q, .qn);

    wire  [23:0] outputs = {q, qn};

    // output bits that were x or z at any check
    logic [23:0] unknown = '0;

    task automatic check();
        #1ns;
        for (int bit_index = 0; bit_index < 24; bit_index++)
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

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
