// StrongARM comparator with its SR latch
//
// The comparator samples y2 at the rising edge and resolves after its delay.
// The falling edge resets the StrongARM, so a decision not resolved by then
// is lost and the latch keeps the previous bit, as in the circuit.
module comparator (
    input  logic step,
    input  logic start,
    input  real  h,
    input  real  offset_v,
    input  real  delay_s,
    input  logic rise,
    input  real  rise_time,
    input  real  rise_offset,
    input  real  next_fall,
    input  real  y2,
    input  real  y2_next,

    output logic d,
    output logic decided,
    output real  y2_sample
);

    always_ff @(posedge step) begin
        automatic real sample = y2 + (y2_next - y2) * rise_offset / h;
        if (start) begin
            d <= 1'b0;
            decided <= 1'b0;
        end else begin
            decided <= rise;
            if (rise) begin
                y2_sample <= sample;
                if (rise_time + delay_s < next_fall)
                    d <= sample > offset_v;
            end
        end
    end

endmodule
