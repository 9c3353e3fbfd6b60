`timescale 1ns/1ps

module seq_tb;

    localparam realtime PERIOD = 4.0;
    localparam int SETTLE = 3;
    localparam int RELEASE_EDGES = 3;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] phase = 3'b101;
    logic [2:0] en_a;
    logic [2:0] en_b;
    logic       delayed;

    riblattice_seq dut (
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

    // check bookkeeping
    int failures = 0;
    int checks_unknown = 0;
    int checks_both_high = 0;
    int checks_break_time = 0;
    int checks_release = 0;
    int checks_reset_async = 0;
    int checks_delayed_fall = 0;
    int checks_delayed_high = 0;
    int checks_delayed_rise = 0;
    int checks_make_target = 0;
    int checks_sequence = 0;
    int checks_gate_idle = 0;
    int checks_clock_stop = 0;
    int checks_final_state = 0;

    task automatic fail(input string category, input string message);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", category, $realtime, message);
    endtask

    logic checking = 1'b0;

    // unknown outputs
    task automatic check_known;
        checks_unknown++;
        // icarus 13 returns 1 from $isunknown of a concatenation, so reduce with xor instead
        if ((^{en_a, en_b, delayed}) === 1'bx)
            fail("unknown", $sformatf("en_a=%b en_b=%b delayed=%b", en_a, en_b, delayed));
    endtask

    always @(en_a or en_b or delayed)
        if (checking)
            check_known();

    // overlap and break time, per bit
    realtime break_start [3];
    logic [1:0] last_pair [3];

    for (genvar i = 0; i < 3; i++) begin : bit_monitor
        always @(en_a[i] or en_b[i]) begin
            if (checking) begin
                checks_both_high++;
                if (en_a[i] === 1'b1 && en_b[i] === 1'b1)
                    fail("both_high", $sformatf("bit %0d has both enables high", i));
                if ((en_a[i] ^ en_b[i]) === 1'b1 && {en_b[i], en_a[i]} !== last_pair[i]) begin
                    checks_break_time++;
                    if (last_pair[i] !== 2'b00)
                        fail("break_time", $sformatf("bit %0d made on its breaking edge", i));
                    else if ($realtime - break_start[i] < PERIOD - 0.001)
                        fail("break_time", $sformatf("bit %0d made after %0.3f ns of break",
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
        checks_reset_async++;
        if (en_a !== 3'b000 || en_b !== 3'b000 || delayed !== 1'b1)
            fail("reset_async", $sformatf("10 ps into reset en_a=%b en_b=%b delayed=%b",
                                          en_a, en_b, delayed));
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

    always @(posedge rst_n)
        release_edge = edge_count;

    always @(posedge clk) begin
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
    end

    task automatic strobe_checks;
        for (int i = 0; i < 3; i++) begin
            if ((strobe_a[i] | strobe_b[i]) && !(en_a[i] | en_b[i]))
                break_edge[i] = edge_count;
            if (!(strobe_a[i] | strobe_b[i]) && (en_a[i] | en_b[i])) begin
                make_edge[i] = edge_count;
                last_make_edge = edge_count;
                checks_make_target++;
                if (en_b[i] !== captured[i])
                    fail("make_target", $sformatf("bit %0d made en_b=%b, target was %b",
                                                  i, en_b[i], captured[i]));
                if (release_edge >= 0 && edge_count - release_edge <= RELEASE_EDGES) begin
                    checks_release++;
                    if (edge_count - release_edge != RELEASE_EDGES)
                        fail("release", $sformatf("bit %0d made on edge %0d after release",
                                                  i, edge_count - release_edge));
                end
            end
        end

        if (release_edge >= 0 && edge_count - release_edge < RELEASE_EDGES) begin
            checks_release++;
            if (en_a !== 3'b000 || en_b !== 3'b000)
                fail("release", $sformatf("edge %0d after release en_a=%b en_b=%b",
                                          edge_count - release_edge, en_a, en_b));
        end

        if (release_edge >= 0 && edge_count - release_edge == RELEASE_EDGES) begin
            checks_release++;
            if ((en_a | en_b) !== 3'b111)
                fail("release", $sformatf("bits still in break %0d edges after release: en_a=%b en_b=%b",
                                          RELEASE_EDGES, en_a, en_b));
        end

        if (!strobe_delayed && delayed)
            delayed_rise_edge = edge_count;

        if (strobe_delayed && !delayed) begin
            delayed_fall_edge = edge_count;
            checks_delayed_fall++;
            if (edge_count != last_make_edge + SETTLE)
                fail("delayed_fall", $sformatf("delayed fell %0d edges after the last make",
                                               edge_count - last_make_edge));
            if (en_b !== captured || en_a !== ~captured)
                fail("delayed_fall", $sformatf("delayed fell with en_a=%b en_b=%b word=%b",
                                               en_a, en_b, captured));
        end

        checks_delayed_high++;
        if ((en_b !== captured || en_a !== ~captured) && delayed !== 1'b1)
            fail("delayed_high", $sformatf("delayed low with en_a=%b en_b=%b word=%b",
                                           en_a, en_b, captured));

        if (captured !== previous_captured) begin
            checks_delayed_rise++;
            if (delayed !== 1'b1)
                fail("delayed_rise", $sformatf("word %b captured with delayed low", captured));
        end
    endtask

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
        checks_sequence++;
        if (break_edge[i] != break_at || make_edge[i] != make_at)
            fail("sequence", $sformatf("%s: bit %0d broke on edge %0d and made on %0d, expected %0d and %0d",
                                       name, i, break_edge[i], make_edge[i], break_at, make_at));
    endtask

    task automatic expect_untouched(input int i, input int since, input string name);
        checks_sequence++;
        if (break_edge[i] >= since || make_edge[i] >= since)
            fail("sequence", $sformatf("%s: bit %0d was restarted", name, i));
    endtask

    task automatic expect_delayed(input int rise_at, input int fall_at, input string name);
        checks_sequence++;
        if (delayed_rise_edge != rise_at || delayed_fall_edge != fall_at)
            fail("sequence", $sformatf("%s: delayed rose on edge %0d and fell on %0d, expected %0d and %0d",
                                       name, delayed_rise_edge, delayed_fall_edge, rise_at, fall_at));
    endtask

    task automatic expect_state(input string name);
        checks_final_state++;
        if (en_b !== phase || en_a !== ~phase || delayed !== 1'b0)
            fail("final_state", $sformatf("%s: en_a=%b en_b=%b delayed=%b for word %b",
                                          name, en_a, en_b, delayed, phase));
    endtask

    task automatic single_change(input logic [2:0] value, input string name);
        logic [2:0] previous;
        int         capture;
        previous = phase;
        apply(value, capture);
        cycles(10);
        for (int i = 0; i < 3; i++)
            if (previous[i] != value[i])
                expect_bit(i, capture, capture + 1, name);
            else
                expect_untouched(i, capture, name);
        expect_delayed(capture, capture + 1 + SETTLE, name);
        expect_state(name);
    endtask

    int gated_edges = 0;
    always @(posedge dut.gated_clk)
        gated_edges++;

    int         capture;
    logic [2:0] frozen_a;
    logic [2:0] frozen_b;
    logic [2:0] forced_a;
    logic [2:0] forced_b;

    initial begin
        // power-up reset with the clock running
        clock_running = 1'b1;
        #3 rst_n = 1'b0;
        cycles(3);
        #1 rst_n = 1'b1;
        cycles(10);
        expect_state("power-up reset");

        // every bit both ways, then the whole word
        single_change(3'b100, "bit 0 to A");
        single_change(3'b101, "bit 0 to B");
        single_change(3'b111, "bit 1 to B");
        single_change(3'b101, "bit 1 to A");
        single_change(3'b001, "bit 2 to A");
        single_change(3'b101, "bit 2 to B");
        single_change(3'b010, "all bits");
        single_change(3'b101, "all bits back");

        // a second bit changes one clock into the sequence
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

        // gated clock idle
        gated_edges = 0;
        cycles(10);
        checks_gate_idle++;
        if (gated_edges != 0)
            fail("gate_idle", $sformatf("%0d gated clock edges while idle", gated_edges));
        apply(3'b010, capture);
        cycles(10);
        checks_gate_idle++;
        if (gated_edges < 1 + SETTLE)
            fail("gate_idle", $sformatf("only %0d gated clock edges for a change", gated_edges));
        expect_state("gated clock");

        // clock stopped low, word changed meanwhile
        @(negedge clk) clock_running = 1'b0;
        #1 phase = 3'b011;
        frozen_a = en_a;
        frozen_b = en_b;
        #50;
        checks_clock_stop++;
        if (en_a !== frozen_a || en_b !== frozen_b || delayed !== 1'b0)
            fail("clock_stop", "outputs moved while the clock was stopped low");
        clock_running = 1'b1;
        capture = edge_count + 1;
        cycles(10);
        expect_bit(0, capture, capture + 1, "clock stopped low");
        expect_untouched(1, capture, "clock stopped low");
        expect_untouched(2, capture, "clock stopped low");
        expect_delayed(capture, capture + 1 + SETTLE, "clock stopped low");
        expect_state("clock stopped low");

        // clock stopped high
        @(posedge clk) clock_running = 1'b0;
        #1 phase = 3'b111;
        frozen_a = en_a;
        frozen_b = en_b;
        #50;
        checks_clock_stop++;
        if (en_a !== frozen_a || en_b !== frozen_b || delayed !== 1'b0)
            fail("clock_stop", "outputs moved while the clock was stopped high");
        clock_running = 1'b1;
        capture = edge_count + 1;
        cycles(10);
        expect_bit(2, capture, capture + 1, "clock stopped high");
        expect_untouched(0, capture, "clock stopped high");
        expect_untouched(1, capture, "clock stopped high");
        expect_delayed(capture, capture + 1 + SETTLE, "clock stopped high");
        expect_state("clock stopped high");

        // reset while the clock is stopped
        single_change(3'b010, "before stopped reset");
        @(negedge clk) clock_running = 1'b0;
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20 clock_running = 1'b1;
        cycles(10);
        expect_state("reset with clock stopped");

        // short reset pulse released 1 ns before an edge
        single_change(3'b101, "before short reset");
        @(posedge clk) #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        cycles(10);
        expect_state("short reset");

        // unused state code on bit 1
        @(posedge clk) #1;
        forced_a = dut.made_a | 3'b010;
        forced_b = dut.made_b | 3'b010;
        force dut.made_a = forced_a;
        force dut.made_b = forced_b;
        #0.5;
        release dut.made_a;
        release dut.made_b;
        checks_both_high++;
        if (en_a[1] !== 1'b0 || en_b[1] !== 1'b0)
            fail("both_high", $sformatf("unused code reads en_a=%b en_b=%b", en_a[1], en_b[1]));
        cycles(10);
        expect_state("unused code");

        #10;
        $display("CHECKS unknown=%0d both_high=%0d break_time=%0d release=%0d reset_async=%0d delayed_fall=%0d delayed_high=%0d delayed_rise=%0d make_target=%0d sequence=%0d gate_idle=%0d clock_stop=%0d final_state=%0d",
                 checks_unknown, checks_both_high, checks_break_time, checks_release,
                 checks_reset_async, checks_delayed_fall, checks_delayed_high,
                 checks_delayed_rise, checks_make_target, checks_sequence,
                 checks_gate_idle, checks_clock_stop, checks_final_state);
        $display("FAILURES %0d", failures);
        $finish;
    end

endmodule
