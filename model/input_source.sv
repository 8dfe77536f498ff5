// Differential input: a DC level and a sine, in FS, as its mean over each step
module input_source (
    input  logic step,
    input  logic configure,
    input  logic settle,
    input  real  h,
    input  real  t_start,
    input  real  full_scale_v,
    input  real  dc_fs,
    input  real  tone_fs,
    input  real  tone_hz,
    input  real  tone_phase,

    output real  vin
);
    import firdac_model_pkg::*;

    real cos_start, sin_start;
    real cos_end, sin_end;
    real cos_step, sin_step;

    // The mean of sin(w t + phase) over a step is (cos start - cos end) / (w h).
    // The phasor turns by w h a step, which saves a cosine a step and drifts
    // by about 1e-10 over a record of a million steps.
    always_comb begin
        automatic real w = 2.0 * PI * tone_hz;
        cos_end = cos_start * cos_step - sin_start * sin_step;
        sin_end = sin_start * cos_step + cos_start * sin_step;
        if (tone_fs != 0.0 && tone_hz > 0.0)
            vin = full_scale_v * (dc_fs + tone_fs * (cos_start - cos_end) / (w * h));
        else
            vin = full_scale_v * dc_fs;
    end

    always_ff @(posedge configure) begin
        cos_step <= $cos(2.0 * PI * tone_hz * h);
        sin_step <= $sin(2.0 * PI * tone_hz * h);
    end

    always_ff @(posedge step) begin
        if (settle) begin
            cos_start <= $cos(2.0 * PI * tone_hz * (t_start + h) + tone_phase);
            sin_start <= $sin(2.0 * PI * tone_hz * (t_start + h) + tone_phase);
        end else begin
            cos_start <= cos_end;
            sin_start <= sin_end;
        end
    end

endmodule
