// Simulation time, the jittered clock and the reset release
//
// Time advances in fixed steps of h = T / steps_per_clock, one for each
// posedge of step. The clock rises at n T and falls at (n + 1/2) T, each edge
// moved by its own seeded jitter draw once the reset is released, and the
// analog blocks get the exact edge times inside a step. Three power-up steps
// (index -3 to -1) load the register's reset word, compute the blocks'
// coefficients and settle the taps before time 0.
module clock_source (
    input  logic        step,
    input  logic        start,
    input  logic [63:0] seed,
    input  real         period,
    input  int          steps_per_clock,
    input  real         jitter_s,
    input  real         release_s,
    input  int          shift_fall,
    input  real         shift_s,

    output int          index,
    output real         h,
    output real         t_start,
    output logic        configure,
    output logic        settle,
    output logic        hold,
    output real         run,
    output logic        rst_n,
    output logic        clk,
    output logic        tick,
    output logic        rise,
    output real         rise_time,
    output real         rise_offset,
    output logic        fall,
    output real         fall_offset,
    output real         next_fall
);
    import firdac_model_pkg::*;

    real         next_rise;
    int          rise_count;
    int          fall_count;
    logic [63:0] rise_stream;
    logic [63:0] fall_stream;

    function automatic real edge_time(real nominal, logic [63:0] state);
        return (nominal > release_s) ? nominal + jitter_s * normal(state) : nominal;
    endfunction

    // shift_s moves one falling edge on top of its jitter, for tests of the edge charge
    function automatic real fall_time(int n, logic [63:0] state);
        return edge_time((n + 0.5) * period, state) + ((n == shift_fall) ? shift_s : 0.0);
    endfunction

    // The current step runs from t_start to t_end. Both ends are computed as
    // index * h, the same way here and below, so an edge on a boundary always
    // falls in the same step for the taps and for the register.
    always_comb begin
        automatic real t_end;
        h = period / steps_per_clock;
        t_start = index * h;
        t_end = (index + 1) * h;
        configure = index == -2;
        settle = index < 0;
        hold = settle || t_end <= release_s;
        run = hold ? 0.0 : ((t_start >= release_s) ? 1.0 : (t_end - release_s) / h);
        rise = !settle && next_rise <= t_end;
        rise_time = next_rise;
        rise_offset = next_rise - t_start;
        fall = !settle && next_fall <= t_end;
        fall_offset = next_fall - t_start;
        tick = index >= -1 && (index + 1) % steps_per_clock == 0;
    end

    always_ff @(posedge step) begin
        automatic int entering = index + 1;
        automatic real entering_end = (index + 2) * h;
        automatic real upcoming_rise = next_rise;
        automatic real upcoming_fall = next_fall;
        automatic logic [63:0] first_rise = stream(seed, 1);
        automatic logic [63:0] first_fall = stream(seed, 2);

        if (start) begin
            index <= -3;
            rst_n <= 1'b1;
            clk <= 1'b0;
            rise_count <= 1;
            fall_count <= 1;
            next_rise <= edge_time(period, first_rise);
            next_fall <= fall_time(1, first_fall);
            rise_stream <= first_rise + 2 * GOLDEN;
            fall_stream <= first_fall + 2 * GOLDEN;
        end else begin
            index <= entering;

            // the register's reset word is loaded by a real falling edge of rst_n
            if (entering == -2)
                rst_n <= 1'b0;
            else if (entering >= 0 && entering_end > release_s)
                rst_n <= 1'b1;

            if (rise) begin
                upcoming_rise = edge_time((rise_count + 1) * period, rise_stream);
                rise_stream <= rise_stream + 2 * GOLDEN;
                rise_count <= rise_count + 1;
                next_rise <= upcoming_rise;
            end
            if (fall) begin
                upcoming_fall = fall_time(fall_count + 1, fall_stream);
                fall_stream <= fall_stream + 2 * GOLDEN;
                fall_count <= fall_count + 1;
                next_fall <= upcoming_fall;
            end

            // The register shifts at the start of the step that holds the
            // falling edge, and the taps switch at the exact edge time within it.
            if (entering >= 0 && upcoming_fall <= entering_end)
                clk <= 1'b0;
            else if (entering >= 0 && upcoming_rise <= entering_end)
                clk <= 1'b1;
        end
    end

endmodule
