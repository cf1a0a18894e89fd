// Function test of the ternary Bulseg model: the binary function test with masks
`timescale 1ns/1ps

module model_ternary_function_tb;

    model_function_tb #(.TERNARY(1)) bench ();

endmodule
