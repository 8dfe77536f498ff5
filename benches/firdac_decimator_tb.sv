`timescale 1ns/1ps

// Self-checking testbench of the decimator inside firdac_digital against a direct sinc-cubed sum of the
// decisions on d, for Verilator (--binary --timing)
module firdac_decimator_tb;

    import firdac_digital_pkg::*;

    localparam int CYCLES = 80000;
    localparam int SLOTS = 16;
    localparam realtime SLOT = 162.76ns / SLOTS;

    // The word that comes with valid sums the 94 decisions up to the third rising edge before it.
    localparam int TAPS = 3 * (DECIMATION - 1) + 1;
    localparam int LATENCY = 3;
    localparam int FULL_SCALE = DECIMATION ** 3;

    // The first three words still count the cleared state, so the first word flagged valid is the fourth.
    localparam int PARTIAL = 3;

    // A run this long holds a whole window whatever its alignment to the decimation phase.
    localparam int RUN = 4 * DECIMATION - 3;

    logic                         clk = 1'b1;
    logic                         rst_n = 1'b1;
    logic                         chop_en = 1'b0;
    logic                         d = 1'b0;
    // the loop's outputs have their own testbench
    /* verilator lint_off UNUSEDSIGNAL */
    logic [11:0]                  q;
    logic [11:0]                  qn;
    logic                         rst_sync_n;
    logic                         chop;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [WORD_WIDTH-1:0] word;
    logic                         valid;

    firdac_digital dut (.clk, .rst_n, .chop_en, .d, .q, .qn, .word, .valid, .rst_sync_n, .chop);

    // reference model: reset synchroniser, register stage 0, sinc-cubed weights and the decisions since
    // reset, newest first
    bit falling_sync [2];
    bit sample_released = 1'b0;
    bit stage0 = 1'b0;
    int stage0_origin = -1;
    int weights [TAPS];
    int history [TAPS + LATENCY];
    int origin [TAPS + LATENCY];
    int phase = 0;
    int words_seen = 0;
    bit first_pending = 1'b1;
    int expected_word = 0;
    bit expected_valid = 1'b0;

    int failures = 0;
    int checks = 0;
    int words = 0;
    int resets = 0;
    int first_words = 0;

    // stimulus: random stretches, then a run of ones or zeros started at a chosen phase
    typedef enum {RANDOM, WAIT_PHASE, RUN_BITS} mode_t;
    mode_t mode = RANDOM;
    int remaining = 0;
    int density = 500;
    int run_count = 0;
    int run_alignment = 0;
    int next_origin = -1;
    int d_origin = -1;
    bit reached_high [DECIMATION];
    bit reached_low [DECIMATION];

    // xorshift32 with a fixed seed
    bit [31:0] state = 32'h5EED_D3C1;

    function automatic bit [31:0] next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int uniform(int low, int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    function automatic bit chance(int per_million);
        return (next_random() % 1000000) < per_million;
    endfunction

    // A unit impulse through three moving sums of 32, each done in place from the top. We avoid a
    // triple loop over the three indices, which Verilator unrolls into 10 MB of slow-to-compile C++.
    task automatic build_weights();
        int sum;

        for (int k = 0; k < TAPS; k++)
            weights[k] = (k == 0) ? 1 : 0;
        for (int pass = 0; pass < ORDER; pass++) begin
            for (int k = TAPS - 1; k >= 0; k--) begin
                sum = 0;
                for (int j = 0; j < DECIMATION && j <= k; j++)
                    sum += weights[k - j];
                weights[k] = sum;
            end
        end
    endtask

    // The register loads 1010_1010_1010 at reset, so stage 0 holds a 0 until the first shift.
    task automatic clear_reference();
        falling_sync[0] = 1'b0;
        falling_sync[1] = 1'b0;
        sample_released = 1'b0;
        stage0 = 1'b0;
        stage0_origin = -1;
        for (int k = 0; k < TAPS + LATENCY; k++) begin
            history[k] = 0;
            origin[k] = -1;
        end
        phase = 0;
        words_seen = 0;
        first_pending = 1'b1;
        expected_word = 0;
        expected_valid = 1'b0;
    endtask

    task automatic falling_edge_reference();
        if (falling_sync[1]) begin
            stage0 = d;
            stage0_origin = d_origin;
        end
        falling_sync[1] = falling_sync[0];
        falling_sync[0] = 1'b1;
    endtask

    // a full-scale word whose whole window lies in one run covers that run's alignment
    task automatic record_coverage(int sum);
        int run;

        run = origin[LATENCY];
        if (run < 0 || origin[LATENCY + TAPS - 1] != run)
            return;
        if (sum == FULL_SCALE)
            reached_high[(run / 2) % DECIMATION] = 1'b1;
        if (sum == -FULL_SCALE)
            reached_low[(run / 2) % DECIMATION] = 1'b1;
    endtask

    task automatic rising_edge_reference();
        int sum;

        if (!sample_released) begin
            sample_released = falling_sync[1];
            return;
        end

        for (int k = TAPS + LATENCY - 1; k > 0; k--) begin
            history[k] = history[k - 1];
            origin[k] = origin[k - 1];
        end
        history[0] = stage0 ? 1 : -1;
        origin[0] = stage0_origin;

        expected_valid = 1'b0;
        if (phase == DECIMATION - 1) begin
            sum = 0;
            for (int k = 0; k < TAPS; k++)
                sum += weights[k] * history[k + LATENCY];
            expected_word = sum;
            if (words_seen == PARTIAL) begin
                expected_valid = 1'b1;
                words++;
                if (first_pending)
                    first_words++;
                first_pending = 1'b0;
                record_coverage(sum);
            end else begin
                words_seen++;
            end
        end
        phase = (phase + 1) % DECIMATION;
    endtask

    // settle, then compare the word and valid
    task automatic check(string event_name);
        #1ns;
        checks++;
        if (int'(word) !== expected_word || valid !== expected_valid) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t after %s: word %0d valid %b, expected word %0d valid %b",
                         $realtime, event_name, word, valid, expected_word, expected_valid);
        end
    endtask

    task automatic set_reset(logic value);
        rst_n = value;
        if (!value) begin
            clear_reference();
            resets++;
        end
        check(value ? "reset release" : "reset");
    endtask

    // Next decision, put on d just after the rising edge as from the comparator; the decimator samples
    // it one clock later. Runs alternate ones and zeros, and each pair starts one phase later than the
    // pair before.
    function automatic bit next_bit();
        case (mode)
            RANDOM: begin
                remaining--;
                if (remaining <= 0) begin
                    mode = WAIT_PHASE;
                    run_alignment = (run_count / 2) % DECIMATION;
                end
                next_origin = -1;
                return (next_random() % 1000) < density;
            end
            WAIT_PHASE: begin
                if (phase != run_alignment) begin
                    next_origin = -1;
                    return (next_random() % 1000) < density;
                end
                mode = RUN_BITS;
                remaining = RUN + uniform(0, 2 * DECIMATION);
                next_origin = run_count;
                run_count++;
                return next_bit();
            end
            default: begin
                remaining--;
                if (remaining <= 0) begin
                    mode = RANDOM;
                    remaining = uniform(1, 12 * DECIMATION);
                    density = chance(300000) ? 500 : uniform(0, 1000);
                end
                return next_origin[0];
            end
        endcase
    endfunction

    initial begin
        realtime slot_end;
        int missing;

        $timeformat(-9, 2, " ns", 12);
        build_weights();
        clear_reference();
        remaining = uniform(1, 12 * DECIMATION);

        // Every flop starts at 0 in Verilator, so the internal resets begin low without the edge that
        // clears the decimator. Clock edges in reset clear it, and the checks start after them.
        #(SLOT) rst_n = 1'b0;
        resets++;
        repeat (2) begin
            #(SLOT) clk = 1'b0;
            #(SLOTS / 2 * SLOT) clk = 1'b1;
        end
        check("rising edge");
        #(SLOT);
        set_reset(1'b1);
        #(SLOTS / 2 * SLOT - 2 * SLOT - 1ns);

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            for (int slot = 0; slot < SLOTS; slot++) begin
                slot_end = $realtime + SLOT;

                // Decision taken on the falling edge, sampled on the rising edge, new decision just
                // after it. Now and then the reset is asserted in the same time step as an edge,
                // where it must win.
                if (slot == 0) begin
                    clk = 1'b0;
                    if (rst_n && chance(300)) begin
                        rst_n = 1'b0;
                        clear_reference();
                        resets++;
                    end else if (rst_n) begin
                        falling_edge_reference();
                    end
                    check("falling edge");
                end else if (slot == SLOTS / 2) begin
                    clk = 1'b1;
                    if (rst_n && chance(300)) begin
                        rst_n = 1'b0;
                        clear_reference();
                        resets++;
                    end else if (rst_n) begin
                        rising_edge_reference();
                    end
                    check("rising edge");
                end else begin
                    if (slot == SLOTS / 2 + 1) begin
                        d = next_bit();
                        d_origin = next_origin;
                        check("decision");
                    end

                    // reset, release and chop_en anywhere between the edges
                    if (rst_n && chance(30))
                        set_reset(1'b0);
                    else if (!rst_n && chance(100000))
                        set_reset(1'b1);
                    if (chance(100)) begin
                        chop_en = !chop_en;
                        check("chop_en change");
                    end
                end

                #(slot_end - $realtime);
            end
        end

        // every alignment of a run must have reached both full scales
        missing = 0;
        for (int alignment = 0; alignment < DECIMATION; alignment++) begin
            if (!reached_high[alignment] || !reached_low[alignment]) begin
                missing++;
                $display("mismatch: full scale never reached from alignment %0d (high %b, low %b)",
                         alignment, reached_high[alignment], reached_low[alignment]);
            end
        end
        failures += missing;

        $display("decimator_cycles = %0d", CYCLES);
        $display("decimator_checks = %0d", checks);
        $display("decimator_words = %0d", words);
        $display("decimator_runs = %0d", run_count);
        $display("decimator_resets = %0d", resets);
        $display("decimator_first_words = %0d", first_words);
        $display("decimator_failures = %0d", failures);
        $finish;
    end

endmodule
