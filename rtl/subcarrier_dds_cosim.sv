// d_cosim top for ngspice (ivlng)

`timescale 1ns / 1ps

module subcarrier_dds_cosim (
    input  wire [1:0] control,
    output wire [5:0] code
);

    // control[1] is rst_n, control[0] is clk. d_cosim maps the first node of
    // the instance's input list to the most significant bit.
    logic [15:0] increment;

    initial begin
        if (!$value$plusargs("increment=%d", increment))
            increment = 16'd8192;
    end

    subcarrier_dds dds (
        .clk       (control[0]),
        .rst_n     (control[1]),
        .increment (increment),
        .code      (code)
    );

endmodule
