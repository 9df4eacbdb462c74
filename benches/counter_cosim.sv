// -----------------------------------------------------------------------------
// counter_cosim.sv     Window counter wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------
// d_cosim needs a time unit and a module with one input and one output vector.
// This file is compiled ahead of the counter, which then takes its timescale.
`timescale 1ns/1ps

module counter_cosim #(
    parameter int WINDOW_CLKS = 16
) (
    input  logic [2:0]  inputs,     // clk, rst_n, pulse
    output logic [12:0] outputs     // valid, code[11:0]
);

    window_counter #(.WINDOW_CLKS(WINDOW_CLKS)) counter (
        .clk   (inputs[2]),
        .rst_n (inputs[1]),
        .pulse (inputs[0]),
        .code  (outputs[11:0]),
        .valid (outputs[12])
    );

endmodule
