`timescale 1ps/1ps

module riblattice_model #(parameter real GATE_TAU_NS = 1.0) (
    input  logic [2:0] en_a,        // bit 0 is lattice45; high makes state A
    input  logic [2:0] en_b,        // high makes state B; both low is BREAK
    input  logic [1:0] trim45, trim90, trim180,
    input  real        frequency_hz,
    output real        s21_re, s21_im, s11_re, s11_im, s22_re, s22_im,
    output logic       valid        // low before the tables are read, on a frequency of 0 and on illegal enables
);

    localparam int BITS = 3;
    localparam int STATES = 3;
    localparam int CODES = 4;
    localparam int TABLES = STATES * CODES;
    localparam int VALUES = 8;
    localparam int STATE_A = 0;
    localparam int STATE_B = 1;
    localparam int STATE_BREAK = 2;
    localparam real STEP_PS = 20.0;
    localparam real SETTLED = 1e-6;
    localparam real GRID_SLACK = 1e-9;
    localparam real HUGE = 1e30;

    int points = 0;
    bit loaded = 1'b0;
    bit inputs_legal = 1'b0;
    real grid_hz[];
    real table_values[];

    // a cell is a weighted sum of its twelve tables, moving from its start weights to one target table
    real start_weight[BITS * TABLES];
    int target[BITS] = '{-1, -1, -1};
    realtime moved_at[BITS];
    real decay[BITS];
    real distance[BITS];
    bit moving = 1'b0;

    // tables interpolated at the present frequency, and each cell's start and target values there
    real hertz_now = 0.0;
    real at_frequency[BITS * TABLES * VALUES];
    real start_value[BITS * VALUES];
    real target_value[BITS * VALUES];

    initial begin
        s21_re = 0.0;
        s21_im = 0.0;
        s11_re = 0.0;
        s11_im = 0.0;
        s22_re = 0.0;
        s22_im = 0.0;
        valid = 1'b0;
    end

    // complex arithmetic on real pairs

    task automatic cmul(input real a_re, a_im, b_re, b_im, output real re, im);
        re = a_re * b_re - a_im * b_im;
        im = a_re * b_im + a_im * b_re;
    endtask

    task automatic cdiv(input real a_re, a_im, b_re, b_im, output real re, im);
        real size;
        size = b_re * b_re + b_im * b_im;
        if (size == 0.0)
            $fatal(1, "riblattice_model: division by zero in the cascade");
        re = (a_re * b_re + a_im * b_im) / size;
        im = (a_im * b_re - a_re * b_im) / size;
    endtask

    function automatic bit finite(input real x);
        return x == x && x < HUGE && x > -HUGE;
    endfunction

    // tables

    function automatic int slot(input int bit_index, input int table_index, input int point);
        return ((bit_index * TABLES + table_index) * points + point) * VALUES;
    endfunction

    task automatic load(input string path);
        integer fd, count, row, bit_index, state, code, point;
        integer read_bit, read_state, read_code;
        string line, keyword, extra;
        real hertz;
        real v0, v1, v2, v3, v4, v5, v6, v7;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "riblattice_model: cannot open the table file '%s'", path);

        line = "";
        keyword = "";
        extra = "";
        if ($fgets(line, fd) == 0)
            $fatal(1, "riblattice_model: %s is empty", path);
        count = $sscanf(line, "%s %d %s", keyword, points, extra);
        if (count != 2 || keyword != "riblattice_tables" || points < 1)
            $fatal(1, "riblattice_model: %s does not begin with 'riblattice_tables <points>'", path);

        grid_hz = new[points];
        table_values = new[BITS * TABLES * points * VALUES];
        row = 1;
        for (bit_index = 0; bit_index < BITS; bit_index++)
            for (state = 0; state < STATES; state++)
                for (code = 0; code < CODES; code++)
                    for (point = 0; point < points; point++) begin
                        row++;
                        line = "";
                        extra = "";
                        if ($fgets(line, fd) == 0)
                            $fatal(1, "riblattice_model: %s ends at line %0d, short of %0d rows", path, row - 1,
                                   BITS * TABLES * points);
                        count = $sscanf(line, "%d %d %d %f %f %f %f %f %f %f %f %f %s", read_bit, read_state,
                                        read_code, hertz, v0, v1, v2, v3, v4, v5, v6, v7, extra);
                        if (count != 12)
                            $fatal(1, "riblattice_model: %s line %0d is not %s and eight numbers", path, row,
                                   "'bit state code frequency_hz'");
                        if (read_bit != bit_index || read_state != state || read_code != code)
                            $fatal(1, "riblattice_model: %s line %0d holds bit %0d state %0d code %0d, %s %0d %0d %0d",
                                   path, row, read_bit, read_state, read_code, "expected", bit_index, state, code);
                        if (!(finite(hertz) && finite(v0) && finite(v1) && finite(v2) && finite(v3) && finite(v4)
                              && finite(v5) && finite(v6) && finite(v7)))
                            $fatal(1, "riblattice_model: %s line %0d holds a value that is not finite", path, row);
                        if (bit_index == 0 && state == 0 && code == 0) begin
                            if (hertz <= 0.0 || (point > 0 && hertz <= grid_hz[point - 1]))
                                $fatal(1, "riblattice_model: %s line %0d: frequencies must be positive and ascending",
                                       path, row);
                            grid_hz[point] = hertz;
                        end else if (hertz != grid_hz[point]) begin
                            $fatal(1, "riblattice_model: %s line %0d leaves the frequency grid of the first table",
                                   path, row);
                        end
                        table_values[slot(bit_index, state * CODES + code, point) + 0] = v0;
                        table_values[slot(bit_index, state * CODES + code, point) + 1] = v1;
                        table_values[slot(bit_index, state * CODES + code, point) + 2] = v2;
                        table_values[slot(bit_index, state * CODES + code, point) + 3] = v3;
                        table_values[slot(bit_index, state * CODES + code, point) + 4] = v4;
                        table_values[slot(bit_index, state * CODES + code, point) + 5] = v5;
                        table_values[slot(bit_index, state * CODES + code, point) + 6] = v6;
                        table_values[slot(bit_index, state * CODES + code, point) + 7] = v7;
                    end

        while ($fgets(line, fd) != 0)
            if ($sscanf(line, "%s", extra) == 1)
                $fatal(1, "riblattice_model: %s holds more than %0d rows", path, BITS * TABLES * points);
        $fclose(fd);
    endtask

    // frequency

    task automatic locate(input real hertz);
        real slack, fraction, low, high;
        int below;
        slack = GRID_SLACK * grid_hz[points - 1];
        if (!finite(hertz) || hertz < grid_hz[0] - slack || hertz > grid_hz[points - 1] + slack)
            $fatal(1, "riblattice_model: %g Hz lies outside the tables' grid, %g to %g Hz", hertz, grid_hz[0],
                   grid_hz[points - 1]);
        below = 0;
        while (below < points - 2 && hertz > grid_hz[below + 1])
            below++;
        fraction = 0.0;
        if (points > 1) begin
            fraction = (hertz - grid_hz[below]) / (grid_hz[below + 1] - grid_hz[below]);
            fraction = fraction < 0.0 ? 0.0 : fraction > 1.0 ? 1.0 : fraction;
        end
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            for (int table_index = 0; table_index < TABLES; table_index++)
                for (int value = 0; value < VALUES; value++) begin
                    low = table_values[slot(bit_index, table_index, below) + value];
                    high = points == 1 ? low : table_values[slot(bit_index, table_index, below + 1) + value];
                    at_frequency[(bit_index * TABLES + table_index) * VALUES + value] = low + fraction * (high - low);
                end
        hertz_now = hertz;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            refresh_values(bit_index);
    endtask

    task automatic refresh_values(input int bit_index);
        real sum;
        for (int value = 0; value < VALUES; value++) begin
            sum = 0.0;
            for (int table_index = 0; table_index < TABLES; table_index++)
                if (start_weight[bit_index * TABLES + table_index] != 0.0)
                    sum += start_weight[bit_index * TABLES + table_index]
                           * at_frequency[(bit_index * TABLES + table_index) * VALUES + value];
            start_value[bit_index * VALUES + value] = sum;
            target_value[bit_index * VALUES + value] =
                target[bit_index] < 0 ? 0.0 : at_frequency[(bit_index * TABLES + target[bit_index]) * VALUES + value];
        end
    endtask

    // gate motion

    function automatic bit legal();
        // each vector is tested alone, because Icarus 13 reports a concatenation of these ports as unknown
        if ($isunknown(en_a) || $isunknown(en_b) || $isunknown(trim45) || $isunknown(trim90) || $isunknown(trim180))
            return 1'b0;
        return (en_a & en_b) == 3'b000;
    endfunction

    function automatic int wanted_table(input int bit_index);
        int state, code;
        state = en_a[bit_index] ? STATE_A : en_b[bit_index] ? STATE_B : STATE_BREAK;
        code = bit_index == 0 ? trim45 : bit_index == 1 ? trim90 : trim180;
        return state * CODES + code;
    endfunction

    // largest distance of a cell's start weights from its target table
    function automatic real spread(input int bit_index);
        real largest, gap;
        largest = 0.0;
        for (int table_index = 0; table_index < TABLES; table_index++) begin
            gap = start_weight[bit_index * TABLES + table_index] - (table_index == target[bit_index] ? 1.0 : 0.0);
            gap = gap < 0.0 ? -gap : gap;
            largest = gap > largest ? gap : largest;
        end
        return largest;
    endfunction

    task automatic settle_at(input int bit_index);
        for (int table_index = 0; table_index < TABLES; table_index++)
            start_weight[bit_index * TABLES + table_index] = table_index == target[bit_index] ? 1.0 : 0.0;
        decay[bit_index] = 0.0;
    endtask

    task automatic advance();
        moving = 1'b0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            if (target[bit_index] < 0 || decay[bit_index] == 0.0)
                continue;
            decay[bit_index] = GATE_TAU_NS > 0.0
                ? $exp(-($realtime - moved_at[bit_index]) / (GATE_TAU_NS * 1000.0)) : 0.0;
            if (distance[bit_index] * decay[bit_index] < SETTLED) begin
                settle_at(bit_index);
                if (hertz_now != 0.0)
                    refresh_values(bit_index);
            end else begin
                moving = 1'b1;
            end
        end
    endtask

    task automatic retarget();
        int wanted;
        real goal;
        inputs_legal = legal();
        if (!loaded)
            return;
        if (!inputs_legal) begin
            valid = 1'b0;
            return;
        end
        advance();
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            wanted = wanted_table(bit_index);
            if (target[bit_index] < 0) begin
                // the first legal input is taken at once, since there is no earlier state to leave
                target[bit_index] = wanted;
                settle_at(bit_index);
            end else if (wanted != target[bit_index]) begin
                for (int table_index = 0; table_index < TABLES; table_index++) begin
                    goal = table_index == target[bit_index] ? 1.0 : 0.0;
                    start_weight[bit_index * TABLES + table_index] =
                        goal + (start_weight[bit_index * TABLES + table_index] - goal) * decay[bit_index];
                end
                target[bit_index] = wanted;
                distance[bit_index] = spread(bit_index);
                moved_at[bit_index] = $realtime;
                decay[bit_index] = 1.0;
                moving = 1'b1;
            end
            if (hertz_now != 0.0)
                refresh_values(bit_index);
        end
        advance();
        evaluate();
    endtask

    // cascade

    task automatic cell_now(input int bit_index, output real s11_re, s11_im, s21_re, s21_im, s12_re, s12_im,
                            s22_re, s22_im);
        int base;
        base = bit_index * VALUES;
        s11_re = target_value[base] + (start_value[base] - target_value[base]) * decay[bit_index];
        s11_im = target_value[base + 1] + (start_value[base + 1] - target_value[base + 1]) * decay[bit_index];
        s21_re = target_value[base + 2] + (start_value[base + 2] - target_value[base + 2]) * decay[bit_index];
        s21_im = target_value[base + 3] + (start_value[base + 3] - target_value[base + 3]) * decay[bit_index];
        s12_re = target_value[base + 4] + (start_value[base + 4] - target_value[base + 4]) * decay[bit_index];
        s12_im = target_value[base + 5] + (start_value[base + 5] - target_value[base + 5]) * decay[bit_index];
        s22_re = target_value[base + 6] + (start_value[base + 6] - target_value[base + 6]) * decay[bit_index];
        s22_im = target_value[base + 7] + (start_value[base + 7] - target_value[base + 7]) * decay[bit_index];
    endtask

    task automatic evaluate();
        real a11_re, a11_im, a21_re, a21_im, a12_re, a12_im, a22_re, a22_im;
        real b11_re, b11_im, b21_re, b21_im, b12_re, b12_im, b22_re, b22_im;
        real loop_re, loop_im, x_re, x_im;

        if (!loaded || !inputs_legal || frequency_hz == 0.0) begin
            valid = 1'b0;
            return;
        end
        if (frequency_hz != hertz_now)
            locate(frequency_hz);

        cell_now(0, a11_re, a11_im, a21_re, a21_im, a12_re, a12_im, a22_re, a22_im);
        for (int bit_index = 1; bit_index < BITS; bit_index++) begin
            cell_now(bit_index, b11_re, b11_im, b21_re, b21_im, b12_re, b12_im, b22_re, b22_im);

            // the reflections between a and b sum to loop = 1 / (1 - a22 b11)
            cmul(a22_re, a22_im, b11_re, b11_im, x_re, x_im);
            cdiv(1.0, 0.0, 1.0 - x_re, -x_im, loop_re, loop_im);

            // s11 = a11 + a21 a12 b11 loop
            cmul(a21_re, a21_im, a12_re, a12_im, x_re, x_im);
            cmul(x_re, x_im, b11_re, b11_im, x_re, x_im);
            cmul(x_re, x_im, loop_re, loop_im, x_re, x_im);
            a11_re += x_re;
            a11_im += x_im;

            // s21 = a21 b21 loop, s12 = a12 b12 loop
            cmul(a21_re, a21_im, b21_re, b21_im, x_re, x_im);
            cmul(x_re, x_im, loop_re, loop_im, a21_re, a21_im);
            cmul(a12_re, a12_im, b12_re, b12_im, x_re, x_im);
            cmul(x_re, x_im, loop_re, loop_im, a12_re, a12_im);

            // s22 = b22 + b21 b12 a22 loop
            cmul(b21_re, b21_im, b12_re, b12_im, x_re, x_im);
            cmul(x_re, x_im, a22_re, a22_im, x_re, x_im);
            cmul(x_re, x_im, loop_re, loop_im, x_re, x_im);
            a22_re = b22_re + x_re;
            a22_im = b22_im + x_im;
        end

        s11_re = a11_re;
        s11_im = a11_im;
        s21_re = a21_re;
        s21_im = a21_im;
        s22_re = a22_re;
        s22_im = a22_im;
        valid = 1'b1;
    endtask

    // tables at time 0

    initial begin
        string path;
        if (!$value$plusargs("tables=%s", path))
            $fatal(1, "riblattice_model: no table file; give +tables=PATH");
        load(path);
        loaded = 1'b1;
        retarget();
    end

    always @(en_a, en_b, trim45, trim90, trim180)
        retarget();

    always @(frequency_hz)
        evaluate();

    always begin
        wait (moving);
        #(STEP_PS);
        advance();
        evaluate();
    end

endmodule
