// word drives riblattice_model directly (en_b = word, en_a = ~word) or through the sequencer's phase input
module riblattice_trim_procedure #(
    parameter real QUIET_PS = 10000.0,
    parameter int  POLL_LIMIT = 100000
) (
    output logic [2:0] word,
    output logic [1:0] trim45, trim90, trim180,
    output real        frequency_hz,
    input  real        s21_re, s21_im,
    input  logic       valid
);

    // delays are in ps whatever the timescale of the file that includes this one
    timeunit 1ps;
    timeprecision 1ps;

    localparam real TRIM_HZ = 10e9;
    localparam real POLL_PS = 100.0;
    localparam real TIE_DEG = 1e-9;
    localparam int  DEFAULT_CODE = 2;

    real step_deg[12];
    logic [1:0] chosen[3];

    initial begin
        word = 3'b000;
        trim45 = 2'(DEFAULT_CODE);
        trim90 = 2'(DEFAULT_CODE);
        trim180 = 2'(DEFAULT_CODE);
        frequency_hz = TRIM_HZ;
    end

    function automatic real wrap_deg(input real angle);
        return angle - 360.0 * $floor((angle + 180.0) / 360.0);
    endfunction

    function automatic real ideal_deg(input int bit_index);
        return 45.0 * (1 << bit_index);
    endfunction

    // angle of a * conj(b) in degrees, wrapped into [-180, 180)
    function automatic real phase_from(input real a_re, a_im, b_re, b_im);
        return wrap_deg($atan2(a_im * b_re - a_re * b_im, a_re * b_re + a_im * b_im) * 180.0 / 3.141592653589793);
    endfunction

    task automatic apply(input logic [2:0] next_word, input logic [1:0] code45, code90, code180);
        word = next_word;
        trim45 = code45;
        trim90 = code90;
        trim180 = code180;
        frequency_hz = TRIM_HZ;
    endtask

    task automatic tune(input real hertz);
        frequency_hz = hertz;
    endtask

    // settled once valid and S21 have held still for QUIET_PS, which covers the sequencer's capture and break
    task automatic wait_settled();
        real last_re, last_im;
        int polls, quiet;
        last_re = s21_re;
        last_im = s21_im;
        quiet = 0;
        for (polls = 0; polls < POLL_LIMIT && quiet * POLL_PS < QUIET_PS; polls++) begin
            #(POLL_PS);
            if (valid === 1'b1 && s21_re == last_re && s21_im == last_im)
                quiet++;
            else
                quiet = 0;
            last_re = s21_re;
            last_im = s21_im;
        end
        if (quiet * POLL_PS < QUIET_PS)
            $fatal(1, "trim procedure: the model did not settle in %0d polls of %0.0f ps", POLL_LIMIT, POLL_PS);
    endtask

    function automatic real code_error(input int bit_index, input int code);
        real error;
        error = wrap_deg(step_deg[bit_index * 4 + code] - ideal_deg(bit_index));
        return error < 0.0 ? -error : error;
    endfunction

    // nearest the ideal step; ties go to the default code, then the lower code
    function automatic logic [1:0] best_code(input int bit_index);
        real least;
        int pick;
        least = code_error(bit_index, 0);
        for (int code = 1; code < 4; code++)
            if (code_error(bit_index, code) < least)
                least = code_error(bit_index, code);
        pick = DEFAULT_CODE;
        if (code_error(bit_index, DEFAULT_CODE) > least + TIE_DEG)
            for (int code = 3; code >= 0; code--)
                if (code_error(bit_index, code) <= least + TIE_DEG)
                    pick = code;
        return 2'(pick);
    endfunction

    // word 0 is measured again at every code, because the trim pins are static and hold both words
    task automatic run(output logic [1:0] code45, code90, code180);
        real reference_re, reference_im;
        logic [1:0] codes[3];

        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            for (int code = 0; code < 4; code++) begin
                codes = '{2'(DEFAULT_CODE), 2'(DEFAULT_CODE), 2'(DEFAULT_CODE)};
                codes[bit_index] = 2'(code);
                apply(3'b000, codes[0], codes[1], codes[2]);
                wait_settled();
                reference_re = s21_re;
                reference_im = s21_im;
                apply(3'(1 << bit_index), codes[0], codes[1], codes[2]);
                wait_settled();
                step_deg[bit_index * 4 + code] = phase_from(s21_re, s21_im, reference_re, reference_im);
                $display("trim_step %0d %0d %.6f", bit_index, code, step_deg[bit_index * 4 + code]);
            end
            chosen[bit_index] = best_code(bit_index);
            $display("trim_code %0d %0d", bit_index, chosen[bit_index]);
        end

        // the chosen codes are held from here on
        apply(3'b000, chosen[0], chosen[1], chosen[2]);
        wait_settled();
        code45 = chosen[0];
        code90 = chosen[1];
        code180 = chosen[2];
    endtask

endmodule
