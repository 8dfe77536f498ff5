// Second integrator: R2 and Cff from y1, Rff from the input, the compensating
// DAC and Cd, into C2 around OTA2
module int2 (
    input  logic step,
    input  logic configure,
    input  logic hold,
    input  real  run,
    input  real  h,
    input  real  r2_ohm,
    input  real  cff_f,
    input  real  rff_ohm,
    input  real  c2_f,
    input  real  gain_db,
    input  real  ugb_hz,
    input  real  pm_deg,
    input  real  range_v,
    input  real  reset_ohm,
    input  real  y1,
    input  real  y1_next,
    input  real  vin,
    input  real  dac_charge,
    input  real  dac_conductance,

    output real  y2,
    output real  y2_next,
    output real  pole1_hz,
    output real  pole2_hz
);

    // R2 carries the mean of y1 over the step, Cff the change of y1
    ota_integrator core (
        .step, .configure, .hold, .run, .h,
        .capacitance(c2_f),
        .conductance(1.0 / r2_ohm + 1.0 / rff_ohm + dac_conductance),
        .gain_db, .ugb_hz, .pm_deg, .reset_ohm, .offset_v(0.0), .range_v,
        .current(0.5 * (y1 + y1_next) / r2_ohm + cff_f * (y1_next - y1) / h
                 + vin / rff_ohm + dac_charge / h),
        .y(y2), .y_next(y2_next), .pole1_hz, .pole2_hz
    );

endmodule
