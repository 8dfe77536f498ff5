// First integrator: Rin and the main DAC into C1 around OTA1
module int1 (
    input  logic step,
    input  logic configure,
    input  logic hold,
    input  real  run,
    input  real  h,
    input  real  rin_ohm,
    input  real  c1_f,
    input  real  gain_db,
    input  real  ugb_hz,
    input  real  pm_deg,
    input  real  offset_v,
    input  real  range_v,
    input  real  reset_ohm,
    input  real  vin,
    input  real  noise_v,
    input  real  flicker_v,
    input  real  chop_mean,
    input  real  chop_charge,
    input  real  dac_charge,
    input  real  dac_conductance,

    output real  y1,
    output real  y1_next,
    output real  pole1_hz,
    output real  pole2_hz
);

    // The noise is referred to the modulator input, so it enters with vin.
    // The chopper turns OTA1's offset and the 1/f part of its noise over, and
    // each chop edge puts its charge into the summing nodes. With chopping
    // off chop_mean is exactly 1 and chop_charge 0, so the sums below are
    // those of the unchopped model to the last bit.
    ota_integrator core (
        .step, .configure, .hold, .run, .h,
        .capacitance(c1_f),
        .conductance(1.0 / rin_ohm + dac_conductance),
        .gain_db, .ugb_hz, .pm_deg, .reset_ohm, .offset_v(offset_v * chop_mean), .range_v,
        .current((vin + (noise_v + (chop_mean - 1.0) * flicker_v)) / rin_ohm + dac_charge / h + chop_charge / h),
        .y(y1), .y_next(y1_next), .pole1_hz, .pole2_hz
    );

endmodule
