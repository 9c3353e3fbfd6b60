// the trim procedure counts its delays in picoseconds
`timescale 1ps/1ps
`include "trim_procedure.svh"

`timescale 1ns/1ps

module logic_tb;

    localparam realtime PERIOD = 4.0;
    localparam realtime INTERVAL = 40.0;
    localparam realtime SAMPLE = 0.25;
    localparam int SETTLE = 3;
    localparam int RELEASE_EDGES = 3;
    localparam int WORDS = 8;
    localparam int BURST = 80;
    localparam real STEP_DEG = 45.0;
    localparam real WITHIN_DEG = 2.0;
    localparam real RMS_SLACK_DEG = 1e-9;
    localparam realtime WATCHDOG = 50000.0;

    // slow_cold's R_g C_g, the slowest gate of all corners, so that the flag is judged on the longest tail
    parameter real GATE_TAU_NS = 1.5;

    typedef enum int {
        UNKNOWN, BOTH_HIGH, BREAK_TIME, RELEASE, RESET_ASYNC, DELAYED_RISE, DELAYED_HIGH, DELAYED_FALL,
        SETTLED_PHASE, MAKE_TARGET, SEQUENCE, GATE_IDLE, CLOCK_STOP, FINAL_STATE, MODEL_VALID, TRIM, COVERAGE,
        CATEGORIES
    } category_t;

    string names [CATEGORIES] = '{
        "unknown", "both_high", "break_time", "release", "reset_async", "delayed_rise", "delayed_high",
        "delayed_fall", "settled_phase", "make_target", "sequence", "gate_idle", "clock_stop", "final_state",
        "model_valid", "trim", "coverage"
    };

    int checks [CATEGORIES];
    int failures = 0;

    task automatic fail(input category_t category, input string message);
        failures++;
        $display("FAIL %s %0.3f %s", names[category], $realtime, message);
    endtask

    // sequencer

    logic       clk = 1'b0;
    bit         clock_running = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] phase = 3'b000;
    logic [2:0] en_a;
    logic [2:0] en_b;
    logic       delayed;

    riblattice_seq #(.SETTLE(SETTLE)) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .phase  (phase),
        .en_a   (en_a),
        .en_b   (en_b),
        .delayed(delayed)
    );

    always begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // production trim procedure on its own copy of the rf path, so a faulty sequencer cannot stall it
    real        frequency_hz;
    logic [2:0] trim_word;
    logic [1:0] trim45, trim90, trim180;
    real        trim_s21_re, trim_s21_im, trim_s11_re, trim_s11_im, trim_s22_re, trim_s22_im;
    logic       trim_valid;

    riblattice_trim_procedure procedure (
        .word        (trim_word),
        .trim45      (trim45),
        .trim90      (trim90),
        .trim180     (trim180),
        .frequency_hz(frequency_hz),
        .s21_re      (trim_s21_re),
        .s21_im      (trim_s21_im),
        .valid       (trim_valid)
    );

    riblattice_model #(.GATE_TAU_NS(GATE_TAU_NS)) trim_path (
        .en_a        (~trim_word),
        .en_b        (trim_word),
        .trim45      (trim45),
        .trim90      (trim90),
        .trim180     (trim180),
        .frequency_hz(frequency_hz),
        .s21_re      (trim_s21_re),
        .s21_im      (trim_s21_im),
        .s11_re      (trim_s11_re),
        .s11_im      (trim_s11_im),
        .s22_re      (trim_s22_re),
        .s22_im      (trim_s22_im),
        .valid       (trim_valid)
    );

    // rf path behind the sequencer
    real  rf_s21_re, rf_s21_im, rf_s11_re, rf_s11_im, rf_s22_re, rf_s22_im;
    logic rf_valid;

    riblattice_model #(.GATE_TAU_NS(GATE_TAU_NS)) rf (
        .en_a        (en_a),
        .en_b        (en_b),
        .trim45      (2'd2),
        .trim90      (2'd2),
        .trim180     (2'd2),
        .frequency_hz(frequency_hz),
        .s21_re      (rf_s21_re),
        .s21_im      (rf_s21_im),
        .s11_re      (rf_s11_re),
        .s11_im      (rf_s11_im),
        .s22_re      (rf_s22_re),
        .s22_im      (rf_s22_im),
        .valid       (rf_valid)
    );

    // instant gates give each word's settled phase
    logic [2:0] settled_a = 3'b111;
    logic [2:0] settled_b = 3'b000;
    logic [1:0] settled_trim [3] = '{2'd2, 2'd2, 2'd2};
    real        settled_s21_re, settled_s21_im, settled_s11_re, settled_s11_im, settled_s22_re, settled_s22_im;
    logic       settled_valid;

    riblattice_model #(.GATE_TAU_NS(0.0)) settled (
        .en_a        (settled_a),
        .en_b        (settled_b),
        .trim45      (settled_trim[0]),
        .trim90      (settled_trim[1]),
        .trim180     (settled_trim[2]),
        .frequency_hz(frequency_hz),
        .s21_re      (settled_s21_re),
        .s21_im      (settled_s21_im),
        .s11_re      (settled_s11_re),
        .s11_im      (settled_s11_im),
        .s22_re      (settled_s22_re),
        .s22_im      (settled_s22_im),
        .valid       (settled_valid)
    );

    // phase arithmetic

    function automatic real wrap_deg(input real angle);
        return angle - 360.0 * $floor((angle + 180.0) / 360.0);
    endfunction

    function automatic real relative_deg(input real re, im, reference_re, reference_im);
        return $atan2(im * reference_re - re * reference_im, re * reference_re + im * reference_im) * 180.0
               / 3.14159265358979323846;
    endfunction

    real word0_re, word0_im;
    real target_deg [WORDS];

    // settled transmission of one word at the settled model's codes
    task automatic settle_word(input int word, output real re, im);
        settled_a = ~word[2:0];
        settled_b = word[2:0];
        #1;
        if (settled_valid !== 1'b1)
            fail(MODEL_VALID, $sformatf("settled model invalid for word %0d", word));
        re = settled_s21_re;
        im = settled_s21_im;
    endtask

    task automatic measure_targets;
        real re, im;
        for (int i = 0; i < 3; i++)
            settled_trim[i] = 2'd2;
        settle_word(0, word0_re, word0_im);
        for (int word = 0; word < WORDS; word++) begin
            settle_word(word, re, im);
            target_deg[word] = relative_deg(re, im, word0_re, word0_im);
        end
    endtask

    // unknown outputs
    bit checking = 1'b0;

    task automatic check_known;
        checks[UNKNOWN]++;
        // icarus 13 returns 1 from $isunknown of a concatenation, so reduce with xor instead
        if ((^{en_a, en_b, delayed}) === 1'bx)
            fail(UNKNOWN, $sformatf("en_a=%b en_b=%b delayed=%b", en_a, en_b, delayed));
    endtask

    always @(en_a or en_b or delayed)
        if (checking)
            check_known();

    // overlap and break time, per bit
    realtime    break_start [3];
    logic [1:0] last_pair [3];

    for (genvar i = 0; i < 3; i++) begin : bit_monitor
        always @(en_a[i] or en_b[i]) begin
            if (checking) begin
                checks[BOTH_HIGH]++;
                if (en_a[i] === 1'b1 && en_b[i] === 1'b1)
                    fail(BOTH_HIGH, $sformatf("bit %0d has both enables high", i));
                if ((en_a[i] ^ en_b[i]) === 1'b1 && {en_b[i], en_a[i]} !== last_pair[i]) begin
                    checks[BREAK_TIME]++;
                    if (last_pair[i] !== 2'b00)
                        fail(BREAK_TIME, $sformatf("bit %0d made on its breaking edge", i));
                    else if ($realtime - break_start[i] < PERIOD - 0.001)
                        fail(BREAK_TIME, $sformatf("bit %0d made after %0.3f ns of break",
                                                   i, $realtime - break_start[i]));
                end
            end
            if (en_a[i] === 1'b0 && en_b[i] === 1'b0 && last_pair[i] !== 2'b00)
                break_start[i] = $realtime;
            last_pair[i] = {en_b[i], en_a[i]};
        end
    end

    // asynchronous reset
    always @(negedge rst_n) begin
        #0.01;
        checking = 1'b1;
        check_known();
        checks[RESET_ASYNC]++;
        if (en_a !== 3'b000 || en_b !== 3'b000 || delayed !== 1'b1)
            fail(RESET_ASYNC, $sformatf("10 ps into reset en_a=%b en_b=%b delayed=%b", en_a, en_b, delayed));
    end

    // edge strobe, 100 ps after every rising clock edge
    int         edge_count = 0;
    int         release_edge = -1;
    int         last_make_edge = -100;
    int         break_edge [3] = '{-100, -100, -100};
    int         make_edge [3] = '{-100, -100, -100};
    int         delayed_rise_edge = -100;
    int         delayed_fall_edge = -100;
    logic [2:0] captured = 3'bxxx;
    logic [2:0] previous_captured = 3'bxxx;
    logic [2:0] strobe_a = 3'bxxx;
    logic [2:0] strobe_b = 3'bxxx;
    logic       strobe_delayed = 1'bx;

    // the flag can see a forced state only on the next edge, so the phase is not judged until then
    bit         upset = 1'b0;

    always @(posedge rst_n)
        release_edge = edge_count;

    // the flag is a register, so outside reset it moves only on a clock edge
    realtime edge_time = -1.0;

    always @(delayed)
        if (checking && rst_n === 1'b1 && $realtime != edge_time) begin
            if (delayed === 1'b1)
                fail(DELAYED_RISE, "delayed rose between clock edges");
            else
                fail(DELAYED_FALL, "delayed fell between clock edges");
        end

    always @(posedge clk) begin
        edge_time = $realtime;
        edge_count++;
        previous_captured = captured;
        captured = phase;
        #0.1;
        if (checking)
            check_known();
        if (checking && rst_n)
            strobe_checks();
        strobe_a = en_a;
        strobe_b = en_b;
        strobe_delayed = delayed;
        upset = 1'b0;
    end

    task automatic strobe_checks;
        for (int i = 0; i < 3; i++) begin
            if ((strobe_a[i] | strobe_b[i]) && !(en_a[i] | en_b[i]))
                break_edge[i] = edge_count;
            if (!(strobe_a[i] | strobe_b[i]) && (en_a[i] | en_b[i])) begin
                make_edge[i] = edge_count;
                last_make_edge = edge_count;
                checks[MAKE_TARGET]++;
                if (en_b[i] !== captured[i])
                    fail(MAKE_TARGET, $sformatf("bit %0d made en_b=%b, target was %b", i, en_b[i], captured[i]));
                if (release_edge >= 0 && edge_count - release_edge <= RELEASE_EDGES) begin
                    checks[RELEASE]++;
                    if (edge_count - release_edge != RELEASE_EDGES)
                        fail(RELEASE, $sformatf("bit %0d made on edge %0d after release", i,
                                                edge_count - release_edge));
                end
            end
        end

        if (release_edge >= 0 && edge_count - release_edge < RELEASE_EDGES) begin
            checks[RELEASE]++;
            if (en_a !== 3'b000 || en_b !== 3'b000)
                fail(RELEASE, $sformatf("edge %0d after release en_a=%b en_b=%b", edge_count - release_edge,
                                        en_a, en_b));
        end

        if (release_edge >= 0 && edge_count - release_edge == RELEASE_EDGES) begin
            checks[RELEASE]++;
            if ((en_a | en_b) !== 3'b111)
                fail(RELEASE, $sformatf("bits still in break %0d edges after release: en_a=%b en_b=%b",
                                        RELEASE_EDGES, en_a, en_b));
        end

        if (!strobe_delayed && delayed)
            delayed_rise_edge = edge_count;

        if (strobe_delayed && !delayed) begin
            delayed_fall_edge = edge_count;
            checks[DELAYED_FALL]++;
            if (edge_count != last_make_edge + SETTLE)
                fail(DELAYED_FALL, $sformatf("delayed fell %0d edges after the last make",
                                             edge_count - last_make_edge));
            if (en_b !== captured || en_a !== ~captured)
                fail(DELAYED_FALL, $sformatf("delayed fell with en_a=%b en_b=%b word=%b", en_a, en_b, captured));
        end

        checks[DELAYED_HIGH]++;
        if ((en_b !== captured || en_a !== ~captured) && delayed !== 1'b1)
            fail(DELAYED_HIGH, $sformatf("delayed low with en_a=%b en_b=%b word=%b", en_a, en_b, captured));

        if (captured !== previous_captured) begin
            checks[DELAYED_RISE]++;
            if (delayed !== 1'b1)
                fail(DELAYED_RISE, $sformatf("word %b captured with delayed low", captured));
        end
    endtask

    // phase of the rf path while the flag is low
    bit  phase_checking = 1'b0;
    bit  phase_was_off = 1'b0;
    real worst_at_fall = 0.0;

    task automatic check_settled(input string when);
        real error;
        if (!phase_checking || !checking || rst_n !== 1'b1 || upset || delayed !== 1'b0 || (^captured) === 1'bx)
            return;
        checks[MODEL_VALID]++;
        if (rf_valid !== 1'b1) begin
            fail(MODEL_VALID, $sformatf("rf model invalid with en_a=%b en_b=%b", en_a, en_b));
            return;
        end
        checks[SETTLED_PHASE]++;
        error = wrap_deg(relative_deg(rf_s21_re, rf_s21_im, word0_re, word0_im) - target_deg[captured]);
        if (when == "delayed fell" && $abs(error) > worst_at_fall)
            worst_at_fall = $abs(error);
        if ($abs(error) > WITHIN_DEG) begin
            if (!phase_was_off)
                fail(SETTLED_PHASE, $sformatf("%s: phase %0.3f deg from word %0d's settled phase", when, error,
                                              captured));
            phase_was_off = 1'b1;
        end else begin
            phase_was_off = 1'b0;
        end
    endtask

    always @(negedge delayed)
        check_settled("delayed fell");

    initial begin
        #(SAMPLE / 2);
        forever begin
            check_settled("delayed low");
            #(SAMPLE);
        end
    end

    // stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic apply(input logic [2:0] value, output int capture);
        phase = value;
        capture = edge_count + 1;
    endtask

    task automatic expect_bit(input int i, input int break_at, input int make_at, input string name);
        checks[SEQUENCE]++;
        if (break_edge[i] != break_at || make_edge[i] != make_at)
            fail(SEQUENCE, $sformatf("%s: bit %0d broke on edge %0d and made on %0d, expected %0d and %0d", name, i,
                                     break_edge[i], make_edge[i], break_at, make_at));
    endtask

    task automatic expect_untouched(input int i, input int since, input string name);
        checks[SEQUENCE]++;
        if (break_edge[i] >= since || make_edge[i] >= since)
            fail(SEQUENCE, $sformatf("%s: bit %0d was restarted", name, i));
    endtask

    task automatic expect_delayed(input int rise_at, input int fall_at, input string name);
        checks[SEQUENCE]++;
        if (delayed_rise_edge != rise_at || delayed_fall_edge != fall_at)
            fail(SEQUENCE, $sformatf("%s: delayed rose on edge %0d and fell on %0d, expected %0d and %0d", name,
                                     delayed_rise_edge, delayed_fall_edge, rise_at, fall_at));
    endtask

    task automatic expect_quiet(input int since, input string name);
        checks[SEQUENCE]++;
        if (delayed_rise_edge >= since || delayed_fall_edge >= since)
            fail(SEQUENCE, $sformatf("%s: delayed moved for an unchanged word", name));
    endtask

    task automatic expect_state(input string name);
        checks[FINAL_STATE]++;
        if (en_b !== phase || en_a !== ~phase || delayed !== 1'b0)
            fail(FINAL_STATE, $sformatf("%s: en_a=%b en_b=%b delayed=%b for word %b", name, en_a, en_b, delayed,
                                        phase));
    endtask

    // one change, then the minimum interval
    task automatic single_change(input logic [2:0] value, input string name);
        logic [2:0] previous;
        int         capture;
        previous = phase;
        apply(value, capture);
        cycles(int'(INTERVAL / PERIOD));
        for (int i = 0; i < 3; i++)
            if (previous[i] != value[i])
                expect_bit(i, capture, capture + 1, name);
            else
                expect_untouched(i, capture, name);
        if (previous != value)
            expect_delayed(capture, capture + 1 + SETTLE, name);
        else
            expect_quiet(capture, name);
        expect_state(name);
    endtask

    int gated_edges = 0;
    always @(posedge dut.gated_clk)
        gated_edges++;

    // production trim, judged on the settled model at 10 GHz
    function automatic real square(input real x);
        return x * x;
    endfunction

    task automatic rms_error(input logic [1:0] code45, code90, code180, output real rms);
        real reference_re, reference_im, re, im, sum;
        settled_trim[0] = code45;
        settled_trim[1] = code90;
        settled_trim[2] = code180;
        settle_word(0, reference_re, reference_im);
        sum = 0.0;
        for (int word = 1; word < WORDS; word++) begin
            settle_word(word, re, im);
            sum += square(wrap_deg(relative_deg(re, im, reference_re, reference_im) - STEP_DEG * word));
        end
        rms = $sqrt(sum / (WORDS - 1));
    endtask

    task automatic run_trim_check;
        logic [1:0] code45, code90, code180;
        real        untrimmed, trimmed;

        procedure.run(code45, code90, code180);

        checks[TRIM]++;
        if ((^{code45, code90, code180}) === 1'bx)
            fail(TRIM, $sformatf("codes %b %b %b are not all known", code45, code90, code180));
        checks[TRIM]++;
        if (trim45 !== code45 || trim90 !== code90 || trim180 !== code180)
            fail(TRIM, $sformatf("pins hold %b %b %b after choosing %b %b %b", trim45, trim90, trim180, code45,
                                 code90, code180));

        rms_error(2'd2, 2'd2, 2'd2, untrimmed);
        rms_error(code45, code90, code180, trimmed);
        $display("trim codes %0d %0d %0d, rms phase error at 10 GHz %0.6f deg untrimmed, %0.6f deg trimmed",
                 code45, code90, code180, untrimmed, trimmed);
        checks[TRIM]++;
        if (!(trimmed <= untrimmed + RMS_SLACK_DEG))
            fail(TRIM, $sformatf("trim raised the rms phase error from %0.6f to %0.6f deg", untrimmed, trimmed));
    endtask

    int         capture;
    bit         covered [WORDS][WORDS];
    int         pairs;
    int         next_word;
    int         seed = 20;
    logic [2:0] frozen_a;
    logic [2:0] frozen_b;
    logic [2:0] forced_a;
    logic [2:0] forced_b;

    initial begin
        #(WATCHDOG);
        $display("FAIL watchdog %0.3f the bench did not finish", $realtime);
        $fatal(1, "logic_tb: watchdog");
    end

    initial begin
        // settled phase of every word
        #1;
        checks[MODEL_VALID]++;
        if (settled_valid !== 1'b1)
            fail(MODEL_VALID, "tables not loaded at 1 ns");
        measure_targets();
        for (int word = 0; word < WORDS; word++)
            $display("word %0d settled at %0.3f deg", word, target_deg[word]);

        // power-up reset with the clock running
        clock_running = 1'b1;
        #3 rst_n = 1'b0;
        cycles(3);
        #1 rst_n = 1'b1;
        cycles(10);
        expect_state("power-up reset");
        phase_checking = 1'b1;

        // all 64 word pairs at the minimum interval, each visited once
        pairs = 0;
        while (1) begin
            next_word = -1;
            for (int word = WORDS - 1; word >= 0 && next_word < 0; word--)
                if (!covered[phase][word])
                    next_word = word;
            if (next_word < 0)
                break;
            covered[phase][next_word] = 1'b1;
            pairs++;
            single_change(next_word[2:0], $sformatf("word %0d to %0d", phase, next_word));
        end
        checks[COVERAGE]++;
        if (pairs != WORDS * WORDS)
            fail(COVERAGE, $sformatf("%0d word pairs driven, not %0d", pairs, WORDS * WORDS));

        // a second bit changes one clock into the sequence
        single_change(3'b101, "before second change");
        apply(3'b100, capture);
        cycles(1);
        phase = 3'b110;
        cycles(10);
        expect_bit(0, capture, capture + 1, "second change");
        expect_bit(1, capture + 1, capture + 2, "second change");
        expect_untouched(2, capture, "second change");
        expect_delayed(capture, capture + 2 + SETTLE, "second change");
        expect_state("second change");

        // a bit changes back while in break
        apply(3'b111, capture);
        cycles(1);
        phase = 3'b110;
        cycles(10);
        expect_bit(0, capture, capture + 1, "change back in break");
        expect_untouched(1, capture, "change back in break");
        expect_untouched(2, capture, "change back in break");
        expect_delayed(capture, capture + 1 + SETTLE, "change back in break");
        expect_state("change back in break");

        // a new word while another bit is in break
        apply(3'b010, capture);
        cycles(1);
        phase = 3'b011;
        cycles(10);
        expect_bit(2, capture, capture + 1, "new word in break");
        expect_bit(0, capture + 1, capture + 2, "new word in break");
        expect_untouched(1, capture, "new word in break");
        expect_delayed(capture, capture + 2 + SETTLE, "new word in break");
        expect_state("new word in break");

        // changes closer than the minimum interval, one to twelve clocks apart
        for (int change = 0; change < BURST; change++) begin
            phase = $unsigned($random(seed)) % WORDS;
            cycles(1 + $unsigned($random(seed)) % 12);
        end
        cycles(10);
        expect_state("burst");

        // gated clock idle
        gated_edges = 0;
        cycles(10);
        checks[GATE_IDLE]++;
        if (gated_edges != 0)
            fail(GATE_IDLE, $sformatf("%0d gated clock edges while idle", gated_edges));
        apply(phase ^ 3'b010, capture);
        cycles(10);
        checks[GATE_IDLE]++;
        if (gated_edges < 1 + SETTLE)
            fail(GATE_IDLE, $sformatf("only %0d gated clock edges for a change", gated_edges));
        expect_state("gated clock");

        // clock stopped right after the flag falls, word changed meanwhile
        single_change(3'b010, "before clock stop");
        apply(3'b011, capture);
        cycles(1);
        for (int edges = 0; edges < 10 && delayed !== 1'b0; edges++)
            @(posedge clk);
        @(negedge clk) clock_running = 1'b0;
        frozen_a = en_a;
        frozen_b = en_b;
        #20 phase = 3'b001;
        #30;
        checks[CLOCK_STOP]++;
        if (en_a !== frozen_a || en_b !== frozen_b || delayed !== 1'b0)
            fail(CLOCK_STOP, "outputs moved while the clock was stopped low");
        checks[CLOCK_STOP]++;
        if ((en_a ^ en_b) !== 3'b111)
            fail(CLOCK_STOP, $sformatf("clock stopped with a bit in break: en_a=%b en_b=%b", en_a, en_b));
        clock_running = 1'b1;
        capture = edge_count + 1;
        cycles(10);
        expect_bit(1, capture, capture + 1, "clock stopped low");
        expect_untouched(0, capture, "clock stopped low");
        expect_untouched(2, capture, "clock stopped low");
        expect_delayed(capture, capture + 1 + SETTLE, "clock stopped low");
        expect_state("clock stopped low");

        // clock stopped high
        @(posedge clk) clock_running = 1'b0;
        #1 phase = 3'b101;
        frozen_a = en_a;
        frozen_b = en_b;
        #50;
        checks[CLOCK_STOP]++;
        if (en_a !== frozen_a || en_b !== frozen_b || delayed !== 1'b0)
            fail(CLOCK_STOP, "outputs moved while the clock was stopped high");
        clock_running = 1'b1;
        capture = edge_count + 1;
        cycles(10);
        expect_bit(2, capture, capture + 1, "clock stopped high");
        expect_untouched(0, capture, "clock stopped high");
        expect_untouched(1, capture, "clock stopped high");
        expect_delayed(capture, capture + 1 + SETTLE, "clock stopped high");
        expect_state("clock stopped high");

        // reset in break, in the middle of a sequence
        apply(3'b010, capture);
        cycles(1);
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(10);
        expect_state("reset in break");

        // reset while the flag counts down
        apply(3'b111, capture);
        cycles(3);
        rst_n = 1'b0;
        #2 rst_n = 1'b1;
        cycles(10);
        expect_state("reset while settling");

        // reset while the clock is stopped
        single_change(3'b010, "before stopped reset");
        @(negedge clk) clock_running = 1'b0;
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20 clock_running = 1'b1;
        cycles(10);
        expect_state("reset with clock stopped");

        // short reset pulses released close to an edge
        single_change(3'b101, "before short reset");
        @(posedge clk) #1 rst_n = 1'b0;
        #2.9 rst_n = 1'b1;
        cycles(10);
        expect_state("reset released 100 ps before an edge");
        @(posedge clk) #3.7 rst_n = 1'b0;
        #0.2 rst_n = 1'b1;
        cycles(10);
        expect_state("200 ps reset released 100 ps before an edge");
        @(posedge clk) #3.9 rst_n = 1'b0;
        #0.2 rst_n = 1'b1;
        cycles(10);
        expect_state("200 ps reset released 100 ps after an edge");

        // unused state code on bit 1, then on every bit
        @(posedge clk) #1;
        upset = 1'b1;
        forced_a = dut.made_a | 3'b010;
        forced_b = dut.made_b | 3'b010;
        force dut.made_a = forced_a;
        force dut.made_b = forced_b;
        #0.5;
        release dut.made_a;
        release dut.made_b;
        checks[BOTH_HIGH]++;
        if (en_a[1] !== 1'b0 || en_b[1] !== 1'b0)
            fail(BOTH_HIGH, $sformatf("unused code reads en_a=%b en_b=%b", en_a[1], en_b[1]));
        cycles(10);
        expect_state("unused code on bit 1");

        @(posedge clk) #1;
        upset = 1'b1;
        force dut.made_a = 3'b111;
        force dut.made_b = 3'b111;
        #0.5;
        release dut.made_a;
        release dut.made_b;
        checks[BOTH_HIGH]++;
        if (en_a !== 3'b000 || en_b !== 3'b000)
            fail(BOTH_HIGH, $sformatf("unused code reads en_a=%b en_b=%b", en_a, en_b));
        cycles(10);
        expect_state("unused code on every bit");

        phase_checking = 1'b0;
        checking = 1'b0;
        clock_running = 1'b0;
        $display("phase error when delayed fell, worst %0.4f deg", worst_at_fall);

        run_trim_check();

        for (int category = 0; category < COVERAGE; category++) begin
            $display("checks %s %0d", names[category], checks[category]);
            if (checks[category] == 0)
                fail(COVERAGE, $sformatf("no %s check ran", names[category]));
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
