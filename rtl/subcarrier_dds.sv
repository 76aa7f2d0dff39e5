// Triangular sub-carrier code for the dynamic DAC. A 16-bit phase
// accumulator advances by increment on every clock, so the code sweeps at
// f_clk * increment / 2^16. The top phase bit folds the next six bits into a
// triangle, and the result is registered one clock after the phase.
// Reset is asserted asynchronously so that the code is 0 (f_H) from power-up,
// and it must be released away from a clock edge.

`timescale 1ns / 1ps

module subcarrier_dds (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] increment,
    output logic [5:0]  code
);

    logic [15:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            code  <= '0;
        end else begin
            phase <= phase + increment;
            code  <= phase[15] ? ~phase[14:9] : phase[14:9];
        end
    end

endmodule
