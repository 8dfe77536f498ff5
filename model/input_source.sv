// Differential input: a DC level and a sine, in FS, as its mean over each step
module input_source (
    input  logic step,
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

    real cos_start;
    real cos_end;

    // the mean of sin(w t + phase) over the step, (cos start - cos end) / (w h)
    always_comb begin
        automatic real w = 2.0 * PI * tone_hz;
        if (tone_fs != 0.0 && tone_hz > 0.0) begin
            cos_end = $cos(w * (t_start + h) + tone_phase);
            vin = full_scale_v * (dc_fs + tone_fs * (cos_start - cos_end) / (w * h));
        end else begin
            cos_end = 1.0;
            vin = full_scale_v * dc_fs;
        end
    end

    always_ff @(posedge step) begin
        if (settle)
            cos_start <= $cos(2.0 * PI * tone_hz * (t_start + h) + tone_phase);
        else
            cos_start <= cos_end;
    end

endmodule
