`timescale 1ns/1ps

// Self-checking testbench of firdac_sr against a reference model, for Verilator (--binary --timing)
module firdac_sr_tb;

    localparam int CYCLES = 20000;
    localparam int SLOTS = 16;
    localparam realtime SLOT = 162.76ns / SLOTS;
    localparam logic [11:0] MID_SCALE = 12'b1010_1010_1010;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic        d = 1'b0;
    logic [11:0] q;
    logic [11:0] qn;

    firdac_sr dut (.clk, .rst_n, .d, .q, .qn);

    // reference model, the last twelve bits taken
    bit history [12];
    int failures = 0;
    int checks = 0;
    int resets = 0;
    int edges_in_reset = 0;

    // xorshift32 with a fixed seed, so that every simulator sees the same stimulus
    bit [31:0] state = 32'h1F1D_AC12;

    function automatic bit [31:0] next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic bit chance(int per_thousand);
        return (next_random() % 1000) < per_thousand;
    endfunction

    task automatic load_mid_scale();
        for (int stage = 0; stage < 12; stage++)
            history[stage] = MID_SCALE[stage];
    endtask

    task automatic shift_in(bit value);
        for (int stage = 11; stage > 0; stage--)
            history[stage] = history[stage - 1];
        history[0] = value;
    endtask

    // settle, then compare every output bit
    task automatic check(string event_name);
        #1ns;
        checks++;
        for (int stage = 0; stage < 12; stage++) begin
            if (q[stage] !== history[stage] || qn[stage] !== !history[stage]) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch at %0t after %s: stage %0d q %b qn %b, expected q %b",
                             $realtime, event_name, stage, q[stage], qn[stage], history[stage]);
            end
        end
    endtask

    task automatic set_reset(logic value);
        rst_n = value;
        if (!value) begin
            load_mid_scale();
            resets++;
        end
        check(value ? "reset release" : "reset");
    endtask

    initial begin
        realtime slot_end;

        $timeformat(-9, 2, " ns", 12);

        // outputs are unknown until the first reset
        #(SLOT);
        set_reset(1'b0);
        #(SLOT);
        set_reset(1'b1);

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            for (int slot = 0; slot < SLOTS; slot++) begin
                slot_end = $realtime + SLOT;

                // Falling edge in slot 0, rising edge in the middle. Now and then the reset is
                // asserted in the same time step as the falling edge, where it must win.
                if (slot == 0) begin
                    clk = 1'b0;
                    if (rst_n && chance(2)) begin
                        rst_n = 1'b0;
                        load_mid_scale();
                        resets++;
                    end else if (rst_n) begin
                        shift_in(d);
                    end else begin
                        edges_in_reset++;
                    end
                    check("falling edge");
                end else if (slot == SLOTS / 2) begin
                    clk = 1'b1;
                    check("rising edge");
                end

                // reset and release anywhere between the edges
                if (rst_n && chance(4))
                    set_reset(1'b0);
                else if (!rst_n && chance(150))
                    set_reset(1'b1);

                if (slot != 0 && chance(300)) begin
                    d = ~d;
                    check("data change");
                end

                #(slot_end - $realtime);
            end
        end

        $display("bench_cycles = %0d", CYCLES);
        $display("bench_checks = %0d", checks);
        $display("bench_resets = %0d", resets);
        $display("bench_edges_in_reset = %0d", edges_in_reset);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
