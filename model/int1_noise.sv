// INT1 input-referred noise, S(f) = white * (1 + corner / f), an estimate
//
// A new value is drawn at every clock and held for the clock, so the white
// part has a variance of white / (2 T). The 1/f part is a sum of first-order
// sections, two a decade from 10 Hz to 1 MHz, each of variance
// white * corner * ln(10) / 2, whose sum approximates corner / f. noise_v is
// the whole noise and flicker_v its 1/f part, which a chopper turns over.
module int1_noise (
    input  logic        step,
    input  logic        start,
    input  logic        configure,
    input  logic        tick,
    input  logic        enable,
    input  logic [63:0] seed,
    input  real         period,
    input  real         white_v2hz,
    input  real         corner_hz,

    output real         noise_v,
    output real         flicker_v
);
    import firdac_model_pkg::*;

    localparam int SECTIONS = 11;

    logic [63:0] noise_stream;
    real         flicker [SECTIONS];
    real         pole [SECTIONS];
    real         white_sigma;
    real         section_sigma;

    always_ff @(posedge configure) begin
        white_sigma <= $sqrt(white_v2hz / (2.0 * period));
        section_sigma <= $sqrt(white_v2hz * corner_hz * $ln(10.0) / 2.0);
        for (int i = 0; i < SECTIONS; i++)
            pole[i] <= $exp(-2.0 * PI * 10.0 * 10.0 ** (i / 2.0) * period);
    end

    always_ff @(posedge step) begin
        automatic logic [63:0] draw = noise_stream;
        automatic real total, section, flicker_total;
        if (start) begin
            noise_stream <= stream(seed, 3);
            noise_v <= 0.0;
            flicker_v <= 0.0;
            for (int i = 0; i < SECTIONS; i++)
                flicker[i] <= 0.0;
        end else if (tick && enable && white_v2hz > 0.0) begin
            total = white_sigma * normal(draw);
            flicker_total = 0.0;
            draw = draw + 2 * GOLDEN;
            if (corner_hz > 0.0)
                for (int i = 0; i < SECTIONS; i++) begin
                    section = pole[i] * flicker[i] + $sqrt(1.0 - pole[i] * pole[i]) * section_sigma * normal(draw);
                    flicker[i] <= section;
                    total += section;
                    flicker_total += section;
                    draw = draw + 2 * GOLDEN;
                end
            noise_stream <= draw;
            noise_v <= total;
            flicker_v <= flicker_total;
        end
    end

endmodule
