// Self-checking bench of the sub-carrier DDS around the real-number model

`timescale 1ns / 1ps

module logic_check;

    localparam real PERIOD = 25.0;
    localparam int REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] increment = '0;
    logic [5:0]  code;

    subcarrier_dds dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .increment (increment),
        .code      (code)
    );

    odisweep_model model ();

    // Rising edges at 12.5 ns and every 25 ns after
    always #(PERIOD / 2) clk = ~clk;

    // Reference phase of our own, and its value before the last rising edge
    logic [15:0] reference = '0;
    logic [15:0] reference_before = '0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference        <= '0;
            reference_before <= '0;
        end else begin
            reference        <= reference + increment;
            reference_before <= reference;
        end
    end

    // Triangle of a phase, written apart from the design's own fold
    function automatic int triangle(logic [15:0] phase);
        int slot;
        slot = phase[14:9];
        return phase[15] ? 63 - slot : slot;
    endfunction

    // Code after the given rising edge from reset (edge 1 is the first), for the
    // increments whose sequence is known
    function automatic int expected_code(int step, int edge_count);
        int index;
        index = edge_count - 1;
        case (step)
            8192:
                case (index % 8)
                    0: return 0;
                    1: return 16;
                    2: return 32;
                    3: return 48;
                    4: return 63;
                    5: return 47;
                    6: return 31;
                    default: return 15;
                endcase
            2048: begin
                index = index % 32;
                return index < 16 ? 4 * index : 63 - 4 * (index - 16);
            end
            1: begin
                index = index % 65536;
                return index < 32768 ? index / 512 : 63 - (index - 32768) / 512;
            end
            0: return 0;
            default: return -1;
        endcase
    endfunction

    // Checks and failures by group
    localparam int SEQUENCE = 0;
    localparam int FORMULA = 1;
    localparam int MONOTONIC = 2;
    localparam int COVERAGE = 3;
    localparam int GROUPS = 4;
    string group_names [GROUPS] = '{"sequence", "formula", "monotonic", "coverage"};
    int checks [GROUPS] = '{0, 0, 0, 0};
    int failures [GROUPS] = '{0, 0, 0, 0};
    int failed_total = 0;

    function automatic bit check(int group, bit passed);
        checks[group]++;
        if (!passed) begin
            failures[group]++;
            failed_total++;
        end
        return passed;
    endfunction

    // The first failures are printed, the rest only counted
    task automatic report(int group, string message);
        if (failed_total <= REPORTED)
            $display("check failed at %.1f ns: %s: %s", $realtime, group_names[group], message);
    endtask

    // Model frequency at each code for the trimmed static and trim codes, -1 where the
    // model has no answer
    real model_frequency [64];
    bit  reached_rising [64];
    int  static_code, trim_code;

    function automatic string hertz(real value);
        if (value < 0) return "no answer";
        return $sformatf("%.6f GHz", value / 1e9);
    endfunction

    // Reset asserted and released away from the rising edges, so that the first rising
    // edge after the release is edge 1 of the sequence
    task automatic restart(logic [15:0] step);
        @(posedge clk);
        #7 rst_n = 1'b0;
        increment = step;
        @(posedge clk);
        #10 rst_n = 1'b1;
    endtask

    // CLOCKS rising edges at the present increment. Every sample is taken 20 ns after its
    // edge, when the registered code has long settled.
    task automatic run(int clocks, bit known_sequence);
        int last, expected;
        last = code;
        for (int edge_count = 1; edge_count <= clocks; edge_count++) begin
            @(posedge clk);
            #20;

            if (known_sequence) begin
                expected = expected_code(increment, edge_count);
                if (!check(SEQUENCE, code === expected))
                    report(SEQUENCE, $sformatf("increment %0d, edge %0d: code %0d, %0d expected",
                                               increment, edge_count, code, expected));
            end

            expected = triangle(reference_before);
            if (!check(FORMULA, code === expected))
                report(FORMULA, $sformatf("increment %0d, edge %0d: code %0d, phase %0d gives %0d",
                                          increment, edge_count, code, reference_before, expected));

            if (!$isunknown(code) && code > last) begin
                reached_rising[code] = 1'b1;
                if (!check(MONOTONIC, model_frequency[code] >= 0 && model_frequency[last] >= 0 &&
                                      model_frequency[code] < model_frequency[last]))
                    report(MONOTONIC, $sformatf("code %0d to %0d: %s to %s", last, code,
                                                hertz(model_frequency[last]), hertz(model_frequency[code])));
            end
            last = code;
        end
    endtask

    // Odd increments for the formula alone, each set on the fly without a reset
    logic [15:0] odd_increments [4] = '{16'd12345, 16'd40961, 16'd65535, 16'd8193};

    initial begin
        string tables;
        real volts;

        if (!$value$plusargs("tables=%s", tables)) $fatal(1, "logic_check: +tables= is missing");
        if (!$value$plusargs("static=%d", static_code)) $fatal(1, "logic_check: +static= is missing");
        if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "logic_check: +trim= is missing");
        if (static_code < 0 || static_code > 63 || trim_code < 0 || trim_code > 31)
            $fatal(1, "logic_check: static %0d or trim %0d is out of range", static_code, trim_code);
        model.load(tables);
        for (int index = 0; index < 64; index++) begin
            volts = model.v_top(static_code, index, trim_code);
            model_frequency[index] = volts < 0 ? -1 : model.frequency(volts);
        end
        $display("model at static %0d, trim %0d: code 0 %s, code 63 %s", static_code, trim_code,
                 hertz(model_frequency[0]), hertz(model_frequency[63]));

        // Known sequences from reset, M = 1 for one whole period and a little more
        restart(8192);
        run(64, 1);
        restart(2048);
        run(64, 1);
        restart(1);
        run(65536 + 1024, 1);
        restart(0);
        run(64, 1);

        foreach (odd_increments[index]) begin
            @(posedge clk);
            #10 increment = odd_increments[index];
            run(1000, 0);
        end

        // Every code must have been reached on a rising slope, or the monotonic check
        // has a gap
        for (int index = 1; index < 64; index++)
            if (!check(COVERAGE, reached_rising[index]))
                report(COVERAGE, $sformatf("code %0d never reached on a rising slope", index));

        for (int group = 0; group < GROUPS; group++) begin
            $display("%s: %0d checks, %0d failed", group_names[group], checks[group], failures[group]);
            if (checks[group] == 0) begin
                $display("%s: no check ran", group_names[group]);
                failed_total++;
            end
        end
        $display("check_failures = %0d", failed_total);
        $finish;
    end

endmodule
