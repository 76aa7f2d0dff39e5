// Real-number model of the split-bias DCO at one corner. The static DAC sources
// I_static(s, V), the dynamic DAC sinks I_dynamic(d, T, V) and the ring takes the rest,
// so the top node settles where I_static - I_dynamic = I_ring(V), and the ring then runs
// at F_ring(V). Each function is a table from block runs, linear between its points.
// We find V by fixed-point iteration on the ring's inverse current, V = V_ring(I_static -
// I_dynamic), which converges because both DACs move far less with V than the ring does.

`timescale 1ns / 1ps

module odisweep_model;

    localparam int ROWS = 256;
    localparam int CODES = 64;
    localparam int TRIMS = 32;
    localparam int NOMINAL = 16;
    localparam int ITERATIONS = 200;
    localparam real TOLERANCE = 1e-7;

    // DC tables on one voltage grid: static current at each static code, dynamic current
    // at each code with the nominal trim, and at code 63 with each trim
    int  dc_rows;
    real dc_volts [ROWS];
    real static_current [ROWS][CODES];
    real dynamic_code [ROWS][CODES];
    real dynamic_trim [ROWS][TRIMS];

    // ring with its top node forced
    int  ring_rows;
    real ring_volts [ROWS];
    real ring_current [ROWS];
    real ring_frequency [ROWS];

    // Table file: a line with the row and column counts, then the rows, the voltage first
    real scratch [ROWS][CODES + 1];

    task automatic read_table(input string path, input int columns, output int rows);
        int file, count, width;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        if ($fscanf(file, "%d %d", count, width) != 2) $fatal(1, "model: %s has no size line", path);
        if (width != columns + 1) $fatal(1, "model: %s has %0d columns, %0d expected", path, width, columns + 1);
        if (count < 2 || count > ROWS) $fatal(1, "model: %s has %0d rows", path, count);
        for (int row = 0; row < count; row++)
            for (int column = 0; column <= columns; column++)
            begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "model: %s is short at row %0d", path, row + 1);
                scratch[row][column] = value;
            end
        for (int row = 1; row < count; row++)
            if (scratch[row][0] <= scratch[row - 1][0])
                $fatal(1, "model: %s voltages do not rise at row %0d", path, row + 1);
        $fclose(file);
        rows = count;
    endtask

    task automatic load(input string folder);
        int rows;

        read_table({folder, "/static.tab"}, CODES, dc_rows);
        for (int row = 0; row < dc_rows; row++) begin
            dc_volts[row] = scratch[row][0];
            for (int code = 0; code < CODES; code++) static_current[row][code] = scratch[row][code + 1];
        end

        read_table({folder, "/dynamic_code.tab"}, CODES, rows);
        if (rows != dc_rows) $fatal(1, "model: the dynamic and static tables differ in length");
        for (int row = 0; row < rows; row++) begin
            if (scratch[row][0] != dc_volts[row]) $fatal(1, "model: the DC tables differ in voltage");
            for (int code = 0; code < CODES; code++) dynamic_code[row][code] = scratch[row][code + 1];
        end

        read_table({folder, "/dynamic_trim.tab"}, TRIMS, rows);
        if (rows != dc_rows) $fatal(1, "model: the trim and static tables differ in length");
        for (int row = 0; row < rows; row++) begin
            if (scratch[row][0] != dc_volts[row]) $fatal(1, "model: the DC tables differ in voltage");
            for (int trim = 0; trim < TRIMS; trim++) dynamic_trim[row][trim] = scratch[row][trim + 1];
        end

        read_table({folder, "/ring.tab"}, 2, ring_rows);
        for (int row = 0; row < ring_rows; row++) begin
            ring_volts[row] = scratch[row][0];
            ring_current[row] = scratch[row][1];
            ring_frequency[row] = scratch[row][2];
            if (row > 0 && ring_current[row] <= ring_current[row - 1])
                $fatal(1, "model: the ring current does not rise with V_TOP at row %0d", row + 1);
        end
    endtask

    // Segment of a rising grid that holds x, or -1 outside it
    function automatic int dc_segment(real volts);
        for (int row = 0; row < dc_rows - 1; row++)
            if (volts >= dc_volts[row] && volts <= dc_volts[row + 1]) return row;
        return -1;
    endfunction

    function automatic int ring_segment(real volts);
        for (int row = 0; row < ring_rows - 1; row++)
            if (volts >= ring_volts[row] && volts <= ring_volts[row + 1]) return row;
        return -1;
    endfunction

    function automatic real dc_weight(int row, real volts);
        return (volts - dc_volts[row]) / (dc_volts[row + 1] - dc_volts[row]);
    endfunction

    function automatic real i_static(int static_code, real volts);
        int row = dc_segment(volts);
        real w = dc_weight(row, volts);
        return static_current[row][static_code] * (1 - w) + static_current[row + 1][static_code] * w;
    endfunction

    // The trim scales every unit alike, so a code's current at trim T is its current at
    // the nominal trim times the full-scale ratio of T to nominal.
    function automatic real i_dynamic(int code, int trim, real volts);
        int row = dc_segment(volts);
        real w = dc_weight(row, volts);
        real at_code = dynamic_code[row][code] * (1 - w) + dynamic_code[row + 1][code] * w;
        real full = dynamic_trim[row][trim] * (1 - w) + dynamic_trim[row + 1][trim] * w;
        real nominal = dynamic_trim[row][NOMINAL] * (1 - w) + dynamic_trim[row + 1][NOMINAL] * w;
        return at_code * full / nominal;
    endfunction

    function automatic real f_ring(real volts);
        int row = ring_segment(volts);
        real w = (volts - ring_volts[row]) / (ring_volts[row + 1] - ring_volts[row]);
        return ring_frequency[row] * (1 - w) + ring_frequency[row + 1] * w;
    endfunction

    // V_ring(I), the inverse of the ring's current, or -1 outside the table
    function automatic real v_ring(real current);
        for (int row = 0; row < ring_rows - 1; row++)
            if (current >= ring_current[row] && current <= ring_current[row + 1])
                return ring_volts[row] + (current - ring_current[row]) /
                       (ring_current[row + 1] - ring_current[row]) * (ring_volts[row + 1] - ring_volts[row]);
        return -1;
    endfunction

    // Top-node voltage for codes s, d and T, or -1 where the answer leaves a table or the
    // iteration does not settle. Half steps keep it stable where the static DAC runs out
    // of headroom and its current falls steeply with V.
    function automatic real v_top(int static_code, int code, int trim);
        real volts = ring_volts[ring_rows / 2];
        real next;
        for (int step = 0; step < ITERATIONS; step++) begin
            if (dc_segment(volts) < 0) return -1;
            next = v_ring(i_static(static_code, volts) - i_dynamic(code, trim, volts));
            if (next < 0) return -1;
            next = 0.5 * (volts + next);
            if (next - volts < TOLERANCE && volts - next < TOLERANCE) return next;
            volts = next;
        end
        return -1;
    endfunction

    function automatic real frequency(real volts);
        if (ring_segment(volts) < 0) return -1;
        return f_ring(volts);
    endfunction

endmodule
