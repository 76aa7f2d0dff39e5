// Answers a list of code settings from the model: each line "s d T" of +queries gives a
// line "s d T v_top f" in +answers, with -1 for both where the model has no answer.

`timescale 1ns / 1ps

module model_query;

    odisweep_model model ();

    initial begin
        string tables, queries, answers;
        int input_file, output_file, count;
        integer static_code, code, trim;
        real volts, hertz;

        if (!$value$plusargs("tables=%s", tables)) $fatal(1, "model: +tables= is missing");
        if (!$value$plusargs("queries=%s", queries)) $fatal(1, "model: +queries= is missing");
        if (!$value$plusargs("answers=%s", answers)) $fatal(1, "model: +answers= is missing");
        model.load(tables);

        input_file = $fopen(queries, "r");
        if (input_file == 0) $fatal(1, "model: cannot open %s", queries);
        output_file = $fopen(answers, "w");
        if (output_file == 0) $fatal(1, "model: cannot write %s", answers);

        count = 0;
        while ($fscanf(input_file, "%d %d %d", static_code, code, trim) == 3) begin
            if ($isunknown({static_code, code, trim}))
                $fatal(1, "model: %s has a line that is not three codes", queries);
            if (static_code < 0 || static_code > 63 || code < 0 || code > 63 || trim < 0 || trim > 31)
                $fatal(1, "model: query %0d %0d %0d is out of range", static_code, code, trim);
            volts = model.v_top(static_code, code, trim);
            hertz = volts < 0 ? -1 : model.frequency(volts);
            if (hertz < 0) volts = -1;
            $fdisplay(output_file, "%0d %0d %0d %.7f %.6e", static_code, code, trim, volts, hertz);
            count++;
        end
        if (!$feof(input_file)) $fatal(1, "model: %s has a line that is not three codes", queries);
        if (count == 0) $fatal(1, "model: %s holds no query", queries);
        $fclose(input_file);
        $fclose(output_file);
        $finish;
    end

endmodule
