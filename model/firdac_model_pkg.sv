// Shared constants and helpers of the real-number model
package firdac_model_pkg;

    localparam int TAPS = 12;
    localparam int COMP_TAPS = 11;
    localparam real PI = 3.14159265358979323846;

    // Every tap inverter swings between vrefn and vrefp (1.0 V and 0.2 V), so a
    // tap of weight w has a conductance of |w| / (2 * 0.8 V) on each side.
    localparam real REFERENCE_SWING_V = 0.8;

    // parameters and run settings, latched at start so that no logic reads the ports
    typedef struct {
        real         rin_ohm;
        real         c1_f;
        real         rff_ohm;
        real         r2_ohm;
        real         cff_f;
        real         c2_f;
        real         int1_reset_ohm;
        real         int2_reset_ohm;
        real         int1_gain_db;
        real         int2_gain_db;
        real         int1_ugb_hz;
        real         int2_ugb_hz;
        real         int1_pm_deg;
        real         int2_pm_deg;
        real         int1_swing_v;
        real         int2_swing_v;
        real         int1_offset_v;
        real         int1_noise_white_v2hz;
        real         int1_noise_corner_hz;
        real         comparator_offset_v;
        real         comparator_delay_s;
        real         int1_chop_charge_rise_c;
        real         int1_chop_charge_fall_c;
        real         chop_delay_s;
        real         cd_charge_c;
        real         cd_delay_s;
        real         clock_hz;
        real         full_scale_v;
        real         jitter_s;
        real         release_s;
        real         dc_fs;
        real         tone_fs;
        real         tone_hz;
        real         tone_phase;
        real         shift_s;
        real         main_weight_a [12];
        real         main_delay_s [12];
        real         main_fall_delay_s [12];
        real         comp_weight_a [11];
        real         comp_delay_s [11];
        real         comp_fall_delay_s [11];
        logic [63:0] seed;
        int          steps_per_clock;
        int          shift_fall;
        int          chop;
        int          chop_first_clock;
        logic        noise;
    } settings;

    // random numbers: splitmix64, so every stream is fixed by its seed
    localparam logic [63:0] GOLDEN = 64'h9E3779B97F4A7C15;

    function automatic real uniform(logic [63:0] state);
        logic [63:0] z;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) * 1.1102230246251565e-16;
    endfunction

    // Box-Muller on the next two values of a stream; the caller advances the
    // stream by 2 * GOLDEN
    function automatic real normal(logic [63:0] state);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform(state + GOLDEN)));
        angle = 2.0 * PI * uniform(state + 2 * GOLDEN);
        return radius * $cos(angle);
    endfunction

    function automatic logic [63:0] stream(logic [63:0] seed, logic [63:0] index);
        return (seed + 64'd1) * 64'hD1342543DE82EF95 ^ (index * 64'hAF251AF3B0F025B5);
    endfunction

    // first-order lag: charge over a span from a start value towards a target
    function automatic real lag_charge(real target, real start, real span, real lag, real decay);
        return target * span + (start - target) * lag * (1.0 - decay);
    endfunction

    function automatic real lag_value(real target, real start, real decay);
        return target + (start - target) * decay;
    endfunction

    function automatic real lag_decay(real span, real lag);
        return (lag > 0.0) ? $exp(-span / lag) : 0.0;
    endfunction

    // matrix exponential by scaling and squaring
    typedef real matrix [5][5];

    function automatic matrix product(matrix a, matrix b);
        matrix result;
        for (int i = 0; i < 5; i++)
            for (int j = 0; j < 5; j++) begin
                result[i][j] = 0.0;
                for (int k = 0; k < 5; k++)
                    result[i][j] += a[i][k] * b[k][j];
            end
        return result;
    endfunction

    function automatic matrix exponential(matrix a);
        matrix scaled, term, result;
        real norm, row;
        int squarings;

        norm = 0.0;
        for (int i = 0; i < 5; i++) begin
            row = 0.0;
            for (int j = 0; j < 5; j++)
                row += (a[i][j] < 0.0) ? -a[i][j] : a[i][j];
            if (row > norm)
                norm = row;
        end
        squarings = 0;
        while (norm > 0.5) begin
            norm = norm / 2.0;
            squarings++;
        end

        for (int i = 0; i < 5; i++)
            for (int j = 0; j < 5; j++) begin
                scaled[i][j] = a[i][j] / (2.0 ** squarings);
                term[i][j] = (i == j) ? 1.0 : 0.0;
                result[i][j] = term[i][j];
            end
        for (int k = 1; k <= 20; k++) begin
            term = product(term, scaled);
            for (int i = 0; i < 5; i++)
                for (int j = 0; j < 5; j++) begin
                    term[i][j] = term[i][j] / k;
                    result[i][j] += term[i][j];
                end
        end
        for (int s = 0; s < squarings; s++)
            result = product(result, result);
        return result;
    endfunction

endpackage
