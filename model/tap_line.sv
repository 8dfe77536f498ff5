// One DAC tap: weight * (q - 1/2) through a first-order line lag
//
// q has already taken its new value when the step that holds the falling
// edge begins, and the tap keeps driving its old level until the edge time
// inside that step. Both parts of the step are integrated exactly, so the
// charge is right for an edge anywhere in the step. The lag after an edge is
// rise_lag when q went to 1 and fall_lag when it went to 0, because the
// inverters drive the two edges with different devices.
module tap_line (
    input  logic step,
    input  logic configure,
    input  logic settle,
    input  real  h,
    input  real  weight,
    input  real  rise_lag,
    input  real  fall_lag,
    input  logic q,
    input  logic fall,
    input  real  fall_offset,

    output real  charge
);
    import firdac_model_pkg::*;

    real level;
    logic level_q;
    real current;
    real current_next;
    real rise_decay;
    real fall_decay;

    always_comb begin
        automatic real target = weight * (q ? 0.5 : -0.5);
        automatic real lag_before = level_q ? rise_lag : fall_lag;
        automatic real lag_after = q ? rise_lag : fall_lag;
        automatic real decay_before, decay_after, at_edge;
        if (fall && target != level) begin
            decay_before = lag_decay(fall_offset, lag_before);
            decay_after = lag_decay(h - fall_offset, lag_after);
            at_edge = lag_value(level, current, decay_before);
            charge = lag_charge(level, current, fall_offset, lag_before, decay_before)
                     + lag_charge(target, at_edge, h - fall_offset, lag_after, decay_after);
            current_next = lag_value(target, at_edge, decay_after);
        end else begin
            charge = lag_charge(level, current, h, lag_before, level_q ? rise_decay : fall_decay);
            current_next = lag_value(level, current, level_q ? rise_decay : fall_decay);
        end
    end

    always_ff @(posedge configure) begin
        rise_decay <= lag_decay(h, rise_lag);
        fall_decay <= lag_decay(h, fall_lag);
    end

    always_ff @(posedge step) begin
        if (settle) begin
            level <= weight * (q ? 0.5 : -0.5);
            level_q <= q;
            current <= weight * (q ? 0.5 : -0.5);
        end else begin
            if (fall) begin
                level <= weight * (q ? 0.5 : -0.5);
                level_q <= q;
            end
            current <= current_next;
        end
    end

endmodule
