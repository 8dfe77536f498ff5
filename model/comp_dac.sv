// Compensating FIR DAC and Cd into INT2's summing nodes; tap 11 is not built
module comp_dac (
    input  logic        step,
    input  logic        configure,
    input  logic        settle,
    input  real         h,
    input  real         weight [11],
    input  real         rise_lag [11],
    input  real         fall_lag [11],
    input  real         cd_charge,
    input  real         cd_lag,
    input  logic [11:0] q,
    input  logic        fall,
    input  real         fall_offset,

    output real         charge,
    output real         conductance
);
    import firdac_model_pkg::*;

    real tap_charge [COMP_TAPS];
    real direct_charge;

    for (genvar k = 0; k < COMP_TAPS; k++) begin : tap
        tap_line line (
            .step, .configure, .settle, .h, .weight(weight[k]), .rise_lag(rise_lag[k]),
            .fall_lag(fall_lag[k]), .q(q[k]), .fall, .fall_offset, .charge(tap_charge[k])
        );
    end

    cd_path direct (
        .step, .configure, .settle, .h, .cd_charge, .lag(cd_lag), .q0(q[0]),
        .fall, .fall_offset, .charge(direct_charge)
    );

    always_comb begin
        charge = direct_charge;
        conductance = 0.0;
        for (int k = 0; k < COMP_TAPS; k++) begin
            charge += tap_charge[k];
            conductance += ((weight[k] < 0.0) ? -weight[k] : weight[k]) / (2.0 * REFERENCE_SWING_V);
        end
    end

endmodule
