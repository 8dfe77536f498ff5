`timescale 1ns/1ps

// Self-checking testbench of the loop's logic (reset synchroniser, shift register, chop clock) against a
// reference model, for Verilator (--binary --timing)
module firdac_sr_tb;

    import firdac_digital_pkg::CHOP_DIVISION;

    localparam int CYCLES = 40000;
    localparam int SLOTS = 16;
    localparam realtime SLOT = 162.76ns / SLOTS;
    localparam logic [11:0] MID_SCALE = 12'b1010_1010_1010;
    localparam int CHOP_HALF = CHOP_DIVISION / 2;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic        chop_en = 1'b0;
    logic        d = 1'b0;
    logic [11:0] q;
    logic [11:0] qn;
    logic        rst_sync_n;
    logic        chop;
    // the rising-edge reset is checked through the chop clock and the decimator
    /* verilator lint_off UNUSEDSIGNAL */
    logic        sample_rst_n;
    /* verilator lint_on UNUSEDSIGNAL */

    firdac_loop_logic dut (.clk, .rst_n, .chop_en, .d, .q, .qn, .rst_sync_n, .chop, .sample_rst_n);

    // reference model: synchroniser flops, the last twelve bits taken, chop divider
    bit falling_sync [2];
    bit sample_released;
    bit history [12];
    bit enable_sync [2];
    int chop_count;
    bit chop_state;

    int failures = 0;
    int chop_failures = 0;
    int checks = 0;
    int resets = 0;
    int edges_in_reset = 0;
    int chop_toggles = 0;
    int chop_enables = 0;
    int release_slots [SLOTS];

    // xorshift32 with a fixed seed, so that every simulator sees the same stimulus
    bit [31:0] state = 32'h1F1D_AC12;

    function automatic bit [31:0] next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic bit chance(int per_million);
        return (next_random() % 1000000) < per_million;
    endfunction

    function automatic int uniform(int low, int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    task automatic reset_reference();
        falling_sync[0] = 1'b0;
        falling_sync[1] = 1'b0;
        sample_released = 1'b0;
        for (int stage = 0; stage < 12; stage++)
            history[stage] = MID_SCALE[stage];
        enable_sync[0] = 1'b0;
        enable_sync[1] = 1'b0;
        chop_count = 0;
        chop_state = 1'b0;
    endtask

    task automatic falling_edge_reference();
        if (falling_sync[1]) begin
            for (int stage = 11; stage > 0; stage--)
                history[stage] = history[stage - 1];
            history[0] = d;
        end else begin
            edges_in_reset++;
        end
        falling_sync[1] = falling_sync[0];
        falling_sync[0] = 1'b1;
    endtask

    task automatic rising_edge_reference();
        if (sample_released) begin
            if (!enable_sync[1]) begin
                chop_count = 0;
                chop_state = 1'b0;
            end else if (chop_count == CHOP_HALF - 1) begin
                chop_count = 0;
                chop_state = !chop_state;
                chop_toggles++;
            end else begin
                chop_count++;
            end
            enable_sync[1] = enable_sync[0];
            enable_sync[0] = chop_en;
        end
        sample_released = falling_sync[1];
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
        if (rst_sync_n !== falling_sync[1]) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t after %s: rst_sync_n %b, expected %b",
                         $realtime, event_name, rst_sync_n, falling_sync[1]);
        end
        if (chop !== chop_state) begin
            chop_failures++;
            if (chop_failures <= 10)
                $display("mismatch at %0t after %s: chop %b, expected %b (count %0d, enable %b)",
                         $realtime, event_name, chop, chop_state, chop_count, enable_sync[1]);
        end
    endtask

    task automatic set_reset(logic value, logic [3:0] slot);
        rst_n = value;
        if (!value) begin
            reset_reference();
            resets++;
        end else begin
            release_slots[slot]++;
        end
        check(value ? "reset release" : "reset");
    endtask

    initial begin
        realtime slot_end;
        int enable_hold;

        $timeformat(-9, 2, " ns", 12);
        reset_reference();
        enable_hold = uniform(1, 150 * SLOTS);

        // Every flop starts at 0 in Verilator, so rst_sync_n begins low without the edge that resets the
        // register. A falling clock edge in reset loads it, and the checks start after that.
        #(SLOT) rst_n = 1'b0;
        resets++;
        #(SLOT) clk = 1'b0;
        #(SLOTS / 2 * SLOT) clk = 1'b1;
        check("rising edge");
        #(SLOT);
        set_reset(1'b1, 4'd1);
        #(SLOTS / 2 * SLOT - 2 * SLOT - 1ns);

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            for (int slot = 0; slot < SLOTS; slot++) begin
                slot_end = $realtime + SLOT;

                // Falling edge in slot 0, rising edge in the middle. Now and then the reset is
                // asserted in the same time step as an edge, where it must win.
                if (slot == 0) begin
                    clk = 1'b0;
                    if (rst_n && chance(2000)) begin
                        rst_n = 1'b0;
                        reset_reference();
                        resets++;
                    end else if (rst_n) begin
                        falling_edge_reference();
                    end else begin
                        edges_in_reset++;
                    end
                    check("falling edge");
                end else if (slot == SLOTS / 2) begin
                    clk = 1'b1;
                    if (rst_n && chance(2000)) begin
                        rst_n = 1'b0;
                        reset_reference();
                        resets++;
                    end else if (rst_n) begin
                        rising_edge_reference();
                    end
                    check("rising edge");
                end else begin
                    // reset, release, chop_en and data anywhere between the edges
                    if (rst_n && chance(150))
                        set_reset(1'b0, 4'(slot));
                    else if (!rst_n && chance(150000))
                        set_reset(1'b1, 4'(slot));

                    enable_hold--;
                    if (enable_hold <= 0) begin
                        chop_en = !chop_en;
                        if (chop_en)
                            chop_enables++;
                        enable_hold = uniform(1, 150 * SLOTS);
                        check("chop_en change");
                    end

                    if (chance(300000)) begin
                        d = ~d;
                        check("data change");
                    end
                end

                #(slot_end - $realtime);
            end
        end

        // releases must have fallen in every slot between the edges
        for (int slot = 1; slot < SLOTS; slot++) begin
            if (slot != SLOTS / 2 && release_slots[slot] == 0) begin
                failures++;
                $display("mismatch: no reset release in slot %0d", slot);
            end
        end

        $display("bench_cycles = %0d", CYCLES);
        $display("bench_checks = %0d", checks);
        $display("bench_resets = %0d", resets);
        $display("bench_edges_in_reset = %0d", edges_in_reset);
        $display("bench_failures = %0d", failures);
        $display("chop_enables = %0d", chop_enables);
        $display("chop_toggles = %0d", chop_toggles);
        $display("chop_failures = %0d", chop_failures);
        $finish;
    end

endmodule
