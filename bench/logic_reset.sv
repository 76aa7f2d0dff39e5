// Reset test of the sub-carrier DDS: reset asserted in mid-run and released between edges

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 25.0;
    localparam int REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] increment = 16'd8192;
    logic [5:0]  code;

    subcarrier_dds dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .increment (increment),
        .code      (code)
    );

    // Rising edges at 12.5 ns and every 25 ns after
    always #(PERIOD / 2) clk = ~clk;

    int samples = 0;
    int unknown_bits = 0;
    int wrong_codes = 0;

    task automatic report(string message);
        if (unknown_bits + wrong_codes <= REPORTED)
            $display("reset check failed at %.1f ns: %s", $realtime, message);
    endtask

    // One look at the code: every bit must be 0 or 1, and the code must be EXPECTED
    // unless that is -1
    task automatic sample(int expected);
        int unknown;
        samples++;
        unknown = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) unknown++;
        if (unknown > 0) begin
            unknown_bits += unknown;
            report($sformatf("code %b has %0d unknown bits", code, unknown));
        end else if (expected >= 0 && code !== expected) begin
            wrong_codes++;
            report($sformatf("code %0d, %0d expected", code, expected));
        end
    endtask

    // Reset held over three rising edges, looked at just after each edge and late in
    // each period
    task automatic hold;
        repeat (3) begin
            @(posedge clk);
            #0.1 sample(0);
            #19.9 sample(0);
        end
    endtask

    // After a release the phase starts from 0, so the first four edges give 0, 16, 32
    // and 48 at M = 8192, and later edges need only known bits
    task automatic resume(int clocks);
        for (int edge_count = 1; edge_count <= clocks; edge_count++) begin
            @(posedge clk);
            #20 sample(edge_count <= 4 ? 16 * (edge_count - 1) : -1);
        end
    endtask

    // A reset where the code is already 0 would prove nothing
    task automatic running;
        if (code === 6'd0) begin
            wrong_codes++;
            report("the code is 0 before a reset in mid-run");
        end
    endtask

    initial begin
        // Power-up reset before the first edge, released 10 ns after an edge
        #3 rst_n = 1'b0;
        #0.1 sample(0);
        hold;
        @(posedge clk);
        #10 rst_n = 1'b1;
        resume(42);

        // Reset in mid-run 7.3 ns after an edge, where the code is 32, and it must clear
        // the code at once without waiting for an edge
        @(posedge clk);
        running;
        #7.3 rst_n = 1'b0;
        #0.1 sample(0);
        hold;
        @(posedge clk);
        #10 rst_n = 1'b1;
        resume(43);

        // Short pulse that sees no rising edge at all, where the code is 48
        @(posedge clk);
        running;
        #4 rst_n = 1'b0;
        #0.1 sample(0);
        #5.9 rst_n = 1'b1;
        #0.1 sample(0);
        resume(40);

        $display("reset: %0d samples, %0d unknown bits, %0d wrong codes", samples, unknown_bits, wrong_codes);
        $display("reset_unknowns = %0d", unknown_bits + wrong_codes);
        $finish;
    end

endmodule
