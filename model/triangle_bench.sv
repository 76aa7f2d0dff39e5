// Sub-carrier DDS driving the real-number model: one line "time_ns code frequency_hz v_top"
// in +out for every clock period, the code and frequency holding until the next line.

`timescale 1ns / 1ps

module triangle_bench;

    localparam real CLOCK_PERIOD = 25.0;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [15:0] increment;
    logic [5:0]  code;

    subcarrier_dds dds (.clk(clk), .rst_n(rst_n), .increment(increment), .code(code));
    odisweep_model model ();

    // rising edges on multiples of 25 ns
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    initial begin
        string tables, out;
        integer static_code, trim, step, cycles;
        int file;
        real volts [64];
        real hertz [64];

        if (!$value$plusargs("tables=%s", tables)) $fatal(1, "triangle: +tables= is missing");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "triangle: +out= is missing");
        if (!$value$plusargs("static=%d", static_code)) $fatal(1, "triangle: +static= is missing");
        if (!$value$plusargs("trim=%d", trim)) $fatal(1, "triangle: +trim= is missing");
        if (!$value$plusargs("increment=%d", step)) $fatal(1, "triangle: +increment= is missing");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "triangle: +cycles= is missing");
        if (static_code < 0 || static_code > 63 || trim < 0 || trim > 31)
            $fatal(1, "triangle: static %0d or trim %0d is out of range", static_code, trim);
        if (step < 1 || step > 65535 || cycles < 1)
            $fatal(1, "triangle: increment %0d or cycles %0d is out of range", step, cycles);
        increment = step[15:0];

        // Every code's answer once, since the model is static
        model.load(tables);
        for (int index = 0; index < 64; index++) begin
            volts[index] = model.v_top(static_code, index, trim);
            hertz[index] = volts[index] < 0 ? -1 : model.frequency(volts[index]);
            if (hertz[index] < 0)
                $fatal(1, "triangle: the model has no answer at static %0d, code %0d, trim %0d",
                       static_code, index, trim);
        end

        file = $fopen(out, "w");
        if (file == 0) $fatal(1, "triangle: cannot write %s", out);

        // Reset released mid-period, then one line a clock, read 1 ns after the edge
        #(1.5 * CLOCK_PERIOD) rst_n = 1'b1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            #1;
            if ($isunknown(code)) $fatal(1, "triangle: the code is unknown at %0t", $time);
            $fdisplay(file, "%.3f %0d %.9e %.7f", $realtime - 1.0, code, hertz[code], volts[code]);
        end
        $fclose(file);
        $finish;
    end

endmodule
