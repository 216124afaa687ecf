// Reference model of the test-mode decoder

`timescale 1ns / 1ps

module tm_decoder_model (
    input  logic [1:0] code,
    output logic [3:0] sel,
    output logic [3:0] selb
);

    assign sel = 4'b0001 << code;
    assign selb = ~sel;

endmodule
