// OTA1 chop waveform and the charge of its edges
//
// The chop state toggles every divisor / 2 clocks, counted from clock 1 (the
// first rising edge after the reset release), and each switch edge comes
// delay_s after the rising edge that starts it. sign is +1 straight and -1
// crossed. mean is the sign's mean over the current step, and charge is the
// edge charge delivered in it.
module chop_clock (
    input  logic step,
    input  logic start,
    input  real  h,
    input  real  t_start,
    input  int   divisor,
    input  int   first_clock,
    input  real  delay_s,
    input  real  release_s,
    input  real  rise_charge_c,
    input  real  fall_charge_c,
    input  logic rise,
    input  real  rise_time,

    output real  mean,
    output real  charge,
    output logic toggle,
    output real  toggle_time,
    output int   toggle_clock,
    output real  toggle_delay_s,
    output real  sign
);

    int   clock_count;
    int   pending_clock;
    logic pending;
    real  pending_time;
    real  pending_rise;
    logic due;

    always_comb begin
        automatic real t_end = t_start + h;
        automatic real share;
        automatic int  clock = clock_count + 1;

        // a rising edge in this step that starts a chop edge
        due = divisor > 0 && rise && rise_time > release_s && clock >= first_clock
              && (clock - first_clock) % (divisor / 2) == 0;

        toggle = 1'b0;
        toggle_time = 0.0;
        toggle_clock = 0;
        toggle_delay_s = 0.0;
        if (pending && pending_time <= t_end) begin
            toggle = 1'b1;
            toggle_time = pending_time;
            toggle_clock = pending_clock;
            toggle_delay_s = pending_time - pending_rise;
        end else if (due && rise_time + delay_s <= t_end) begin
            toggle = 1'b1;
            toggle_time = rise_time + delay_s;
            toggle_clock = clock;
            toggle_delay_s = delay_s;
        end

        if (toggle) begin
            share = (toggle_time - t_start) / h;
            if (share < 0.0)
                share = 0.0;
            mean = sign * share - sign * (1.0 - share);
            charge = (sign > 0.0) ? rise_charge_c : fall_charge_c;
        end else begin
            mean = sign;
            charge = 0.0;
        end
    end

    always_ff @(posedge step) begin
        if (start) begin
            clock_count <= 0;
            pending <= 1'b0;
            pending_time <= 0.0;
            pending_rise <= 0.0;
            pending_clock <= 0;
            sign <= 1.0;
        end else begin
            if (rise && rise_time > release_s)
                clock_count <= clock_count + 1;
            if (toggle) begin
                sign <= -sign;
                pending <= 1'b0;
            end
            if (due && !(toggle && toggle_clock == clock_count + 1)) begin
                pending <= 1'b1;
                pending_time <= rise_time + delay_s;
                pending_rise <= rise_time;
                pending_clock <= clock_count + 1;
            end
        end
    end

endmodule
