// Direct capacitor Cd behind Rd, driven by the tap 0 inverters
//
// The charge that Cd has passed into INT2 follows cd_charge * (q0 - 1/2)
// through the Rd Cd lag; a step delivers the change of that charge.
module cd_path (
    input  logic step,
    input  logic configure,
    input  logic settle,
    input  real  h,
    input  real  cd_charge,
    input  real  lag,
    input  logic q0,
    input  logic fall,
    input  real  fall_offset,

    output real  charge
);
    import firdac_model_pkg::*;

    real level;
    real delivered;
    real delivered_next;
    real step_decay;

    always_comb begin
        automatic real target = cd_charge * (q0 ? 0.5 : -0.5);
        automatic real at_edge;
        if (fall && target != level) begin
            at_edge = lag_value(level, delivered, lag_decay(fall_offset, lag));
            delivered_next = lag_value(target, at_edge, lag_decay(h - fall_offset, lag));
        end else
            delivered_next = lag_value(level, delivered, step_decay);
        charge = delivered_next - delivered;
    end

    always_ff @(posedge configure)
        step_decay <= lag_decay(h, lag);

    always_ff @(posedge step) begin
        if (settle) begin
            level <= cd_charge * (q0 ? 0.5 : -0.5);
            delivered <= cd_charge * (q0 ? 0.5 : -0.5);
        end else begin
            if (fall)
                level <= cd_charge * (q0 ? 0.5 : -0.5);
            delivered <= delivered_next;
        end
    end

endmodule
