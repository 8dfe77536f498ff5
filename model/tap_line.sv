// One DAC tap: weight * (q - 1/2) through a first-order line lag
//
// q has already taken its new value when the step that holds the falling
// edge begins, and the tap keeps driving its old level until the edge time
// inside that step. Both parts of the step are integrated exactly, so the
// charge is right for an edge anywhere in the step.
module tap_line (
    input  logic step,
    input  logic configure,
    input  logic settle,
    input  real  h,
    input  real  weight,
    input  real  lag,
    input  logic q,
    input  logic fall,
    input  real  fall_offset,

    output real  charge
);
    import firdac_model_pkg::*;

    real level;
    real current;
    real current_next;
    real step_decay;

    always_comb begin
        automatic real target = weight * (q ? 0.5 : -0.5);
        automatic real decay_before, decay_after, at_edge;
        if (fall && target != level) begin
            decay_before = lag_decay(fall_offset, lag);
            decay_after = lag_decay(h - fall_offset, lag);
            at_edge = lag_value(level, current, decay_before);
            charge = lag_charge(level, current, fall_offset, lag, decay_before)
                     + lag_charge(target, at_edge, h - fall_offset, lag, decay_after);
            current_next = lag_value(target, at_edge, decay_after);
        end else begin
            charge = lag_charge(level, current, h, lag, step_decay);
            current_next = lag_value(level, current, step_decay);
        end
    end

    always_ff @(posedge configure)
        step_decay <= lag_decay(h, lag);

    always_ff @(posedge step) begin
        if (settle) begin
            level <= weight * (q ? 0.5 : -0.5);
            current <= weight * (q ? 0.5 : -0.5);
        end else begin
            if (fall)
                level <= weight * (q ? 0.5 : -0.5);
            current <= current_next;
        end
    end

endmodule
