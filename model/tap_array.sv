// Main FIR DAC: tap k driven by q[k] into INT1's summing nodes
module tap_array (
    input  logic        step,
    input  logic        configure,
    input  logic        settle,
    input  real         h,
    input  real         weight [12],
    input  real         rise_lag [12],
    input  real         fall_lag [12],
    input  logic [11:0] q,
    input  logic        fall,
    input  real         fall_offset,

    output real         charge,
    output real         conductance
);
    import firdac_model_pkg::*;

    real tap_charge [TAPS];

    for (genvar k = 0; k < TAPS; k++) begin : tap
        tap_line line (
            .step, .configure, .settle, .h, .weight(weight[k]), .rise_lag(rise_lag[k]),
            .fall_lag(fall_lag[k]), .q(q[k]), .fall, .fall_offset, .charge(tap_charge[k])
        );
    end

    always_comb begin
        charge = 0.0;
        conductance = 0.0;
        for (int k = 0; k < TAPS; k++) begin
            charge += tap_charge[k];
            conductance += ((weight[k] < 0.0) ? -weight[k] : weight[k]) / (2.0 * REFERENCE_SWING_V);
        end
    end

endmodule
