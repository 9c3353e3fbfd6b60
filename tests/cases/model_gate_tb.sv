`timescale 1ps/1ps

module model_gate_tb #(parameter real GATE_TAU_NS = 1.0);

    logic [2:0] en_a = 3'b111;
    logic [2:0] en_b = 3'b000;
    logic [1:0] trim45 = 2'd2, trim90 = 2'd2, trim180 = 2'd2;
    real        frequency_hz = 10e9;
    real        s21_re, s21_im, s11_re, s11_im, s22_re, s22_im;
    logic       valid;

    riblattice_model #(.GATE_TAU_NS(GATE_TAU_NS)) model (
        .en_a        (en_a),
        .en_b        (en_b),
        .trim45      (trim45),
        .trim90      (trim90),
        .trim180     (trim180),
        .frequency_hz(frequency_hz),
        .s21_re      (s21_re),
        .s21_im      (s21_im),
        .s11_re      (s11_re),
        .s11_im      (s11_im),
        .s22_re      (s22_re),
        .s22_im      (s22_im),
        .valid       (valid)
    );

    task automatic sample(input string label);
        $display("sample %s %0t %b %b %.12e %.12e %.12e %.12e %.12e %.12e", label, $time, valid, model.moving,
                 s21_re, s21_im, s11_re, s11_im, s22_re, s22_im);
    endtask

    initial begin
        #5000 sample("start");

        // bit 0 to B at 10 ns, one time constant later
        #5000 en_a = 3'b110;
        en_b = 3'b001;
        #1 sample("instant");
        #1009 sample("tau");
        #28990 sample("late");

        // both enables of bit 1 high
        #10000 en_a = 3'b110;
        en_b = 3'b011;
        #10 sample("illegal");

        // legal again: bit 1 leaves A for B from here
        #9990 en_a = 3'b100;
        en_b = 3'b011;
        #1010 sample("resumed");

        // bit 0 turned back half way and returned: no jump
        #28990 en_a = 3'b101;
        en_b = 3'b010;
        #490 sample("before_return");
        #10 en_a = 3'b100;
        en_b = 3'b011;
        #10 sample("after_return");
        #29990 sample("returned");

        // trim code move and a frequency between grid points
        trim180 = 2'd0;
        #30000 sample("trimmed");
        frequency_hz = 9.75e9;
        #10 sample("between");

        // unknown enable
        en_a[2] = 1'bx;
        #10 sample("unknown");
        en_a[2] = 1'b1;
        #10 sample("known");

        if ($test$plusargs("outside"))
            frequency_hz = 11e9;
        #10 $display("model_gate_tb done");
        $finish(0);
    end

endmodule
