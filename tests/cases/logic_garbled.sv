// Bench output whose figure line is garbled

module logic_garbled;

    initial begin
        $display("sequence: 12 checks, 0 failed");
        $display("check_failures = x");
        $finish;
    end

endmodule
