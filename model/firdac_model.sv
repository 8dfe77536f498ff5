// Real-number model of the giebel-firdac modulator
//
// The blocks are those of the circuit: INT1 with OTA1's chopper, INT2, the
// comparator, the shift register of rtl/firdac_sr.sv, the main tap array and
// the compensating DAC with Cd. Time advances in fixed steps, one for each
// posedge of step. start is held for two posedges, which latch the
// parameters and then initialise the blocks from them. Every rising clock
// edge after the reset release raises decided for one step, with y1 and y2
// as sampled at that edge.
module firdac_model
    import firdac_model_pkg::*;
(
    input  logic        step,
    input  logic        start,

    // parameters, SI units
    input  real         rin_ohm,
    input  real         c1_f,
    input  real         rff_ohm,
    input  real         r2_ohm,
    input  real         cff_f,
    input  real         c2_f,
    input  real         int1_reset_ohm,
    input  real         int2_reset_ohm,
    input  real         int1_gain_db,
    input  real         int2_gain_db,
    input  real         int1_ugb_hz,
    input  real         int2_ugb_hz,
    input  real         int1_pm_deg,
    input  real         int2_pm_deg,
    input  real         int1_swing_v,
    input  real         int2_swing_v,
    input  real         int1_offset_v,
    input  real         int1_noise_white_v2hz,
    input  real         int1_noise_corner_hz,
    input  real         comparator_offset_v,
    input  real         comparator_delay_s,
    input  real         int1_chop_charge_rise_c,
    input  real         int1_chop_charge_fall_c,
    input  real         chop_delay_s,
    input  real         main_weight_a [12],
    input  real         main_delay_s [12],
    input  real         main_fall_delay_s [12],
    input  real         comp_weight_a [11],
    input  real         comp_delay_s [11],
    input  real         comp_fall_delay_s [11],
    input  real         cd_charge_c,
    input  real         cd_delay_s,
    input  real         clock_hz,
    input  real         full_scale_v,

    // run settings
    input  logic [63:0] seed,
    input  int          steps_per_clock,
    input  real         jitter_s,
    input  logic        noise,
    input  real         release_s,
    input  real         dc_fs,
    input  real         tone_fs,
    input  real         tone_hz,
    input  real         tone_phase,
    input  int          shift_fall,
    input  real         shift_s,
    input  int          chop,
    input  int          chop_first_clock,

    // A forced decision replaces the comparator's at the next falling edge,
    // so that the model can follow another run's bit where the two tie.
    input  logic        force_decision,
    input  logic        forced_bit,

    output logic        decided,
    output logic        dout,
    output real         y1_sample,
    output real         y2_sample,
    output real         int1_pole1_hz,
    output real         int1_pole2_hz,
    output real         int2_pole1_hz,
    output real         int2_pole2_hz,

    // chop edges, for a listing of their clocks and delays
    output logic        chop_edge,
    output int          chop_edge_clock,
    output real         chop_edge_delay_s,
    output real         chop_sign
);

    int          index;
    real         h, t_start, run, rise_time, rise_offset, fall_offset, next_fall;
    logic        configure, settle, hold, rst_n, clk, tick, rise, fall;
    real         vin, noise_v, flicker_v;
    real         chop_mean, chop_charge, chop_edge_time;
    real         y1, y1_next, y2, y2_next;
    real         main_charge, main_conductance, comp_charge, comp_conductance;
    logic        d, d_taken, taken, counted;
    logic [11:0] q, qn;

    // parameters and settings
    settings p;

    always_ff @(posedge step)
        if (start) begin
            p.rin_ohm <= rin_ohm;
            p.c1_f <= c1_f;
            p.rff_ohm <= rff_ohm;
            p.r2_ohm <= r2_ohm;
            p.cff_f <= cff_f;
            p.c2_f <= c2_f;
            p.int1_reset_ohm <= int1_reset_ohm;
            p.int2_reset_ohm <= int2_reset_ohm;
            p.int1_gain_db <= int1_gain_db;
            p.int2_gain_db <= int2_gain_db;
            p.int1_ugb_hz <= int1_ugb_hz;
            p.int2_ugb_hz <= int2_ugb_hz;
            p.int1_pm_deg <= int1_pm_deg;
            p.int2_pm_deg <= int2_pm_deg;
            p.int1_swing_v <= int1_swing_v;
            p.int2_swing_v <= int2_swing_v;
            p.int1_offset_v <= int1_offset_v;
            p.int1_noise_white_v2hz <= int1_noise_white_v2hz;
            p.int1_noise_corner_hz <= int1_noise_corner_hz;
            p.comparator_offset_v <= comparator_offset_v;
            p.comparator_delay_s <= comparator_delay_s;
            p.int1_chop_charge_rise_c <= int1_chop_charge_rise_c;
            p.int1_chop_charge_fall_c <= int1_chop_charge_fall_c;
            p.chop_delay_s <= chop_delay_s;
            p.chop <= chop;
            p.chop_first_clock <= chop_first_clock;
            p.cd_charge_c <= cd_charge_c;
            p.cd_delay_s <= cd_delay_s;
            p.clock_hz <= clock_hz;
            p.full_scale_v <= full_scale_v;
            p.jitter_s <= jitter_s;
            p.release_s <= release_s;
            p.dc_fs <= dc_fs;
            p.tone_fs <= tone_fs;
            p.tone_hz <= tone_hz;
            p.tone_phase <= tone_phase;
            p.shift_fall <= shift_fall;
            p.shift_s <= shift_s;
            p.seed <= seed;
            p.steps_per_clock <= steps_per_clock;
            p.noise <= noise;
            for (int k = 0; k < 12; k++) begin
                p.main_weight_a[k] <= main_weight_a[k];
                p.main_delay_s[k] <= main_delay_s[k];
                p.main_fall_delay_s[k] <= main_fall_delay_s[k];
            end
            for (int k = 0; k < 11; k++) begin
                p.comp_weight_a[k] <= comp_weight_a[k];
                p.comp_delay_s[k] <= comp_delay_s[k];
                p.comp_fall_delay_s[k] <= comp_fall_delay_s[k];
            end
        end

    // clock and reset
    clock_source clock (
        .step, .start, .seed(p.seed), .period(1.0 / p.clock_hz), .steps_per_clock(p.steps_per_clock),
        .jitter_s(p.jitter_s), .release_s(p.release_s), .shift_fall(p.shift_fall), .shift_s(p.shift_s),
        .index, .h, .t_start, .configure, .settle, .hold, .run, .rst_n, .clk, .tick,
        .rise, .rise_time, .rise_offset, .fall, .fall_offset, .next_fall
    );

    // input and INT1 noise
    input_source source (
        .step, .configure, .settle, .h, .t_start, .full_scale_v(p.full_scale_v), .dc_fs(p.dc_fs),
        .tone_fs(p.tone_fs), .tone_hz(p.tone_hz), .tone_phase(p.tone_phase), .vin
    );

    int1_noise int1_noise (
        .step, .start, .configure, .tick, .enable(p.noise), .seed(p.seed), .period(1.0 / p.clock_hz),
        .white_v2hz(p.int1_noise_white_v2hz), .corner_hz(p.int1_noise_corner_hz), .noise_v, .flicker_v
    );

    // OTA1 chopper
    chop_clock chopper (
        .step, .start, .h, .t_start, .divisor(p.chop), .first_clock(p.chop_first_clock),
        .delay_s(p.chop_delay_s), .release_s(p.release_s), .rise_charge_c(p.int1_chop_charge_rise_c),
        .fall_charge_c(p.int1_chop_charge_fall_c), .rise, .rise_time,
        .mean(chop_mean), .charge(chop_charge), .toggle(chop_edge), .toggle_time(chop_edge_time),
        .toggle_clock(chop_edge_clock), .toggle_delay_s(chop_edge_delay_s), .sign(chop_sign)
    );

    // loop filter
    int1 int1 (
        .step, .configure, .hold, .run, .h, .rin_ohm(p.rin_ohm), .c1_f(p.c1_f),
        .gain_db(p.int1_gain_db), .ugb_hz(p.int1_ugb_hz), .pm_deg(p.int1_pm_deg),
        .offset_v(p.int1_offset_v), .range_v(p.int1_swing_v), .reset_ohm(p.int1_reset_ohm),
        .vin, .noise_v, .flicker_v, .chop_mean, .chop_charge, .dac_charge(main_charge), .dac_conductance(main_conductance),
        .y1, .y1_next, .pole1_hz(int1_pole1_hz), .pole2_hz(int1_pole2_hz)
    );

    int2 int2 (
        .step, .configure, .hold, .run, .h,
        .r2_ohm(p.r2_ohm), .cff_f(p.cff_f), .rff_ohm(p.rff_ohm), .c2_f(p.c2_f),
        .gain_db(p.int2_gain_db), .ugb_hz(p.int2_ugb_hz), .pm_deg(p.int2_pm_deg), .range_v(p.int2_swing_v),
        .reset_ohm(p.int2_reset_ohm),
        .y1, .y1_next, .vin, .dac_charge(comp_charge), .dac_conductance(comp_conductance),
        .y2, .y2_next, .pole1_hz(int2_pole1_hz), .pole2_hz(int2_pole2_hz)
    );

    // quantizer and shift register
    comparator comparator (
        .step, .start, .h, .offset_v(p.comparator_offset_v), .delay_s(p.comparator_delay_s),
        .rise, .rise_time, .rise_offset, .next_fall, .y2, .y2_next,
        .d, .decided(taken), .y2_sample
    );

    assign d_taken = force_decision ? forced_bit : d;

    firdac_sr register (.clk, .rst_n, .d(d_taken), .q, .qn);

    assign dout = q[0];

    // feedback DACs
    tap_array main_dac (
        .step, .configure, .settle, .h, .weight(p.main_weight_a), .rise_lag(p.main_delay_s),
        .fall_lag(p.main_fall_delay_s), .q,
        .fall, .fall_offset, .charge(main_charge), .conductance(main_conductance)
    );

    comp_dac comp_dac (
        .step, .configure, .settle, .h, .weight(p.comp_weight_a), .rise_lag(p.comp_delay_s),
        .fall_lag(p.comp_fall_delay_s),
        .cd_charge(p.cd_charge_c), .cd_lag(p.cd_delay_s), .q,
        .fall, .fall_offset, .charge(comp_charge), .conductance(comp_conductance)
    );

    // decisions after the reset release, with y1 at the same instant
    always_ff @(posedge step)
        if (rise) begin
            y1_sample <= y1 + (y1_next - y1) * rise_offset / h;
            counted <= rise_time > p.release_s;
        end

    assign decided = taken && counted;

endmodule
