`timescale 1ps/1ps

`include "trim_procedure.svh"

module model_tb #(parameter real GATE_TAU_NS = 1.0);

    logic [2:0] word;
    logic [1:0] trim45, trim90, trim180;
    real        frequency_hz;
    real        s21_re, s21_im, s11_re, s11_im, s22_re, s22_im;
    logic       valid;

    riblattice_trim_procedure procedure (
        .word        (word),
        .trim45      (trim45),
        .trim90      (trim90),
        .trim180     (trim180),
        .frequency_hz(frequency_hz),
        .s21_re      (s21_re),
        .s21_im      (s21_im),
        .valid       (valid)
    );

    riblattice_model #(.GATE_TAU_NS(GATE_TAU_NS)) model (
        .en_a        (~word),
        .en_b        (word),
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

    task automatic print_words(input string label, input logic [1:0] code45, code90, code180);
        for (int next = 0; next < 8; next++) begin
            procedure.apply(3'(next), code45, code90, code180);
            procedure.wait_settled();
            $display("cascade %s %0d %0d %0d %0d %.12e %.12e %.12e %.12e %.12e %.12e", label, code45, code90,
                     code180, next, s21_re, s21_im, s11_re, s11_im, s22_re, s22_im);
        end
    endtask

    // each bit's step with its trim pins at one code in both words, as a static pin sets it
    task automatic print_pin_steps();
        logic [1:0] codes[3];
        real reference_re, reference_im;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            for (int code = 0; code < 4; code++) begin
                codes[0] = 2'd2;
                codes[1] = 2'd2;
                codes[2] = 2'd2;
                codes[bit_index] = 2'(code);
                procedure.apply(3'b000, codes[0], codes[1], codes[2]);
                procedure.wait_settled();
                reference_re = s21_re;
                reference_im = s21_im;
                procedure.apply(3'(1 << bit_index), codes[0], codes[1], codes[2]);
                procedure.wait_settled();
                $display("pin_step %0d %0d %.6f", bit_index, code,
                         procedure.phase_from(s21_re, s21_im, reference_re, reference_im));
            end
    endtask

    initial begin
        logic [1:0] code45, code90, code180;
        string text;
        int given[3];
        int count;

        procedure.run(code45, code90, code180);
        print_words("default", 2'd2, 2'd2, 2'd2);
        print_words("trim", code45, code90, code180);

        if ($value$plusargs("codes=%s", text)) begin
            count = $sscanf(text, "%d,%d,%d", given[0], given[1], given[2]);
            if (count != 3 || given[0] < 0 || given[0] > 3 || given[1] < 0 || given[1] > 3 || given[2] < 0
                || given[2] > 3)
                $fatal(1, "model_tb: +codes=%s is not three codes 0..3 separated by commas", text);
            print_words("given", 2'(given[0]), 2'(given[1]), 2'(given[2]));
        end

        print_pin_steps();
        $display("model_tb done");
        $finish(0);
    end

endmodule
