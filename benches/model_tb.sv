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

    // every word at each frequency of the tables, for the 9-11 GHz figures
    task automatic print_sweep(input string label, input logic [1:0] code45, code90, code180);
        for (int next = 0; next < 8; next++) begin
            procedure.apply(3'(next), code45, code90, code180);
            procedure.wait_settled();
            for (int point = 0; point < model.points; point++) begin
                procedure.tune(model.grid_hz[point]);
                procedure.wait_settled();
                $display("sweep %s %0d %0d %0d %0d %.6f %.12e %.12e %.12e %.12e %.12e %.12e", label, code45, code90,
                         code180, next, model.grid_hz[point], s21_re, s21_im, s11_re, s11_im, s22_re, s22_im);
            end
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
            print_sweep("given", 2'(given[0]), 2'(given[1]), 2'(given[2]));
        end

        $display("model_tb done");
        $finish(0);
    end

endmodule
