`timescale 1ns/1ps

// Sinc-cubed (third-order CIC) decimator that takes the modulator's bitstream from fs down to fs/32.
// Each decision is sampled on the rising clock edge, half a clock after the shift register moved it, as +1 or -1,
// and summed by three integrators at fs. Every 32nd clock three combs difference the last integrator, and the new
// word comes out with a one-clock valid strobe. The first three words after reset still hold the cleared state in
// their windows, so valid stays low for them. Every register is as wide as the word, so the integrators may wrap
// and the word is still exact.
module firdac_decimator
    import firdac_digital_pkg::*;
(
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         din,
    output logic signed [WORD_WIDTH-1:0] word,
    output logic                         valid
);

    localparam int PHASE_WIDTH = $clog2(DECIMATION);
    localparam logic [PHASE_WIDTH-1:0] LAST_PHASE = PHASE_WIDTH'(DECIMATION - 1);
    localparam int SEEN_WIDTH = $clog2(PARTIAL_WORDS + 1);
    localparam logic [SEEN_WIDTH-1:0] ALL_SEEN = SEEN_WIDTH'(PARTIAL_WORDS);

    logic [WORD_WIDTH-1:0] sample;
    logic [WORD_WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WORD_WIDTH-1:0] delay1, delay2, delay3;
    logic [WORD_WIDTH-1:0] comb1, comb2, comb3;
    logic [PHASE_WIDTH-1:0] phase;
    logic [SEEN_WIDTH-1:0] words_seen;

    assign sample = din ? WORD_WIDTH'(1) : '1;

    // combs at fs/32
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            phase <= '0;
            words_seen <= '0;
            word <= '0;
            valid <= 1'b0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;

            phase <= (phase == LAST_PHASE) ? '0 : phase + 1'b1;
            valid <= (phase == LAST_PHASE) && (words_seen == ALL_SEEN);
            if (phase == LAST_PHASE) begin
                if (words_seen != ALL_SEEN)
                    words_seen <= words_seen + 1'b1;
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                word <= comb3;
            end
        end
    end

endmodule
