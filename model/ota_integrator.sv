// Active-RC integrator core: the OTA with finite gain and two poles, around C
//
// With v the voltage across C, vx = v - y the differential error at the
// summing nodes, g = G / C for the node conductance G, and i_d the current
// into the summing nodes at virtual ground:
//   dv/dt = i_d / C - g (v - y)
//   du/dt = w1 (A0 (v - y + offset) - u)
//   dy/dt = w2 (u - y)
// so dy/dt = i_d / C once the OTA has settled. Each step is solved exactly
// for the step's mean current. The output clips at the OTA's swing.
module ota_integrator (
    input  logic step,
    input  logic configure,
    input  logic hold,
    input  real  run,
    input  real  h,
    input  real  capacitance,
    input  real  conductance,
    input  real  gain_db,
    input  real  ugb_hz,
    input  real  pm_deg,
    input  real  offset_v,
    input  real  range_v,
    input  real  reset_ohm,
    input  real  current,

    output real  y,
    output real  y_next,
    output real  pole1_hz,
    output real  pole2_hz
);
    import firdac_model_pkg::*;

    real  state [3];
    real  next [3];
    real  phi [3][3];
    real  gamma [3][2];
    real  reset_level;
    real  clip_decay;
    real  clip_gain;

    function automatic real clip(real value);
        return (value > range_v) ? range_v : (value < -range_v) ? -range_v : value;
    endfunction

    function automatic real degrees(real x);
        return 180.0 / PI * $atan(x);
    endfunction

    // poles from the measured loop
    //   |L(j wu)| = 1 and 180 + arg L(j wu) = pm for
    //   L(s) = A0 / ((1 + s/w1) (1 + s/w2)) * s / (s + g)
    task automatic place_poles(input real gain, output real w1, output real w2);
        real wu, g, lift, second;
        wu = 2.0 * PI * ugb_hz;
        g = conductance / capacitance;
        w1 = wu / gain;
        w2 = wu;
        for (int i = 0; i < 60; i++) begin
            second = 270.0 - pm_deg - degrees(wu / w1) - degrees(wu / g);
            if (second <= 0.0 || second >= 90.0)
                $fatal(1, "ota_integrator: no second pole gives %0.1f degrees of phase margin at %0.3g Hz", pm_deg, ugb_hz);
            w2 = wu / $tan(second * PI / 180.0);
            lift = gain * wu / $sqrt(wu * wu + g * g) / $sqrt(1.0 + (wu / w2) ** 2);
            if (lift <= 1.0)
                $fatal(1, "ota_integrator: %0.1f dB of gain cannot reach unity at %0.3g Hz", gain_db, ugb_hz);
            w1 = wu / $sqrt(lift * lift - 1.0);
        end
    endtask

    // exact step for a constant drive (i_d / C and the offset)
    task automatic discretize(input real gain);
        matrix a, e;
        real w1, w2, g;
        place_poles(gain, w1, w2);
        pole1_hz = w1 / (2.0 * PI);
        pole2_hz = w2 / (2.0 * PI);
        g = conductance / capacitance;
        for (int i = 0; i < 5; i++)
            for (int j = 0; j < 5; j++)
                a[i][j] = 0.0;
        a[0][0] = -g;          a[0][2] = g;            a[0][3] = 1.0;
        a[1][0] = w1 * gain;   a[1][1] = -w1;          a[1][2] = -w1 * gain;   a[1][4] = w1 * gain;
        a[2][1] = w2;          a[2][2] = -w2;
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 5; j++)
                a[i][j] = a[i][j] * h;
        e = exponential(a);
        for (int i = 0; i < 3; i++) begin
            for (int j = 0; j < 3; j++)
                phi[i][j] = e[i][j];
            gamma[i][0] = e[i][3];
            gamma[i][1] = e[i][4];
        end
    endtask

    // While the output sits on its rail, u and y stay there and only the
    // charge on C moves, against the node conductance:
    //   dv/dt = i_d / C - g (v - rail)
    // Solving that step exactly keeps the charge independent of the step size.
    always_comb begin
        automatic real drive = run * current / capacitance;
        automatic real rail;
        for (int i = 0; i < 3; i++)
            next[i] = phi[i][0] * state[0] + phi[i][1] * state[1] + phi[i][2] * state[2]
                      + gamma[i][0] * drive + gamma[i][1] * offset_v;
        if (next[2] > range_v || next[2] < -range_v) begin
            rail = (next[2] > 0.0) ? range_v : -range_v;
            next[0] = rail + (state[0] - rail) * clip_decay + drive * clip_gain;
            next[1] = rail;
            next[2] = rail;
        end else
            next[1] = clip(next[1]);
        y = state[2];
        y_next = hold ? clip(reset_level + current * reset_ohm) : next[2];
    end

    // One-time work has its own event, so that the per-step update stays small.
    always_ff @(posedge configure) begin
        automatic real gain = 10.0 ** (gain_db / 20.0);
        automatic real g = conductance / capacitance;
        discretize(gain);
        reset_level <= clip(offset_v * gain / (1.0 + gain));
        clip_decay <= $exp(-g * h);
        clip_gain <= (1.0 - $exp(-g * h)) / g;
    end

    // In reset the switch closes C. The input current flows through it, so C
    // holds that current times the switch resistance at the release, on top
    // of the OTA's own offset.
    always_ff @(posedge step) begin
        if (hold) begin
            state[0] <= current * reset_ohm;
            state[1] <= clip(reset_level + current * reset_ohm);
            state[2] <= clip(reset_level + current * reset_ohm);
        end else
            state <= next;
    end

endmodule
