`timescale 1ns/1ps

module reset_tb;

    localparam realtime PERIOD = 4.0;
    localparam realtime SAMPLE = 0.25;
    localparam int HOLD_CYCLES = 5;
    localparam int AFTER_CYCLES = 20;
    localparam int CLOCKS = 5;
    localparam int PHASES = 6;
    localparam int OUTPUTS = 7;
    localparam realtime WATCHDOG = 100000.0;

    logic       clk = 1'bx;
    bit         clock_running = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] phase = 3'bxxx;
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
            clk = clk === 1'b1 ? 1'b0 : 1'b1;
    end

    // inputs held through reset
    localparam int RUNNING = CLOCKS - 1;

    function automatic logic clock_level(input int mode);
        case (mode)
            0: return 1'bx;
            1: return 1'b0;
            2: return 1'b1;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [2:0] phase_level(input int mode);
        case (mode)
            0: return 3'b000;
            1: return 3'b101;
            2: return 3'b111;
            3: return 3'bxxx;
            4: return 3'bzzz;
            default: return 3'bx1z;
        endcase
    endfunction

    // unknown outputs, each output counted once a round
    int  unknown_outputs = 0;
    int  samples = 0;
    int  round = 0;
    bit  sampling = 1'b0;
    bit  seen [OUTPUTS];
    string clock_name;
    string phase_name;

    task automatic sample;
        logic [OUTPUTS-1:0] outputs;
        outputs = {delayed, en_b, en_a};
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if (!seen[i] && (outputs[i] === 1'bx || outputs[i] === 1'bz)) begin
                seen[i] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %0.3f round %0d (clk %s, phase %s, rst_n %b): %s is %b", $realtime, round,
                         clock_name, phase_name, rst_n, output_name(i), outputs[i]);
            end
    endtask

    function automatic string output_name(input int i);
        if (i < 3)
            return $sformatf("en_a[%0d]", i);
        if (i < 6)
            return $sformatf("en_b[%0d]", i - 3);
        return "delayed";
    endfunction

    initial begin
        #(SAMPLE / 2);
        forever begin
            if (sampling)
                sample();
            #(SAMPLE);
        end
    end

    initial begin
        #(WATCHDOG);
        $fatal(1, "reset_tb: watchdog");
    end

    // one round: reset in the middle of a change, inputs held at the given levels, then known again
    task automatic reset_round(input int clock_mode, input int phase_mode, input bit known_before_release);
        logic [2:0] word;
        word = 3'(round * 5 + 3);
        if (clock_mode == RUNNING)
            clock_name = "running";
        else
            clock_name = $sformatf("%b", clock_level(clock_mode));
        phase_name = $sformatf("%b", phase_level(phase_mode));
        for (int i = 0; i < OUTPUTS; i++)
            seen[i] = 1'b0;

        if (clock_running && phase !== 3'bxxx) begin
            @(posedge clk) #1 phase = ~phase;
            @(posedge clk) #1;
        end else begin
            #1;
        end
        rst_n = 1'b0;
        #0.01 sampling = 1'b1;

        if (clock_mode == RUNNING) begin
            clock_running = 1'b1;
        end else begin
            clock_running = 1'b0;
            clk = clock_level(clock_mode);
        end
        phase = phase_level(phase_mode);
        #(HOLD_CYCLES * PERIOD + 0.3 * (round % 7));

        if (!clock_running)
            clk = 1'b0;
        clock_running = 1'b1;
        phase = word;
        if (known_before_release)
            #1.1;
        rst_n = 1'b1;
        #(AFTER_CYCLES * PERIOD);
        sampling = 1'b0;
        round++;
    endtask

    initial begin
        // power-up: every register unknown, inputs unknown
        #1;
        for (int clock_mode = 0; clock_mode < CLOCKS; clock_mode++)
            for (int phase_mode = 0; phase_mode < PHASES; phase_mode++)
                for (int order = 0; order < 2; order++)
                    reset_round(clock_mode, phase_mode, order[0]);
        $display("reset rounds %0d, samples %0d", round, samples);
        if (samples == 0)
            $fatal(1, "reset_tb: no output was sampled");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
