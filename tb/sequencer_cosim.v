// Sequencer gates for d_cosim

`timescale 1ns / 1ps

// The Icarus shim maps d_cosim's pins onto the top module's ports by direction,
// so the top has exactly one input vector and one output vector. Bit 0 of each
// d_cosim vector is the most significant bit here.
module sequencer_cosim (
    input  wire [4:0] inputs,
    output wire [3:0] outputs
);

    ducaz_sequencer gates (
        .CLK(inputs[4]),
        .PD(inputs[3]),
        .BIAS_OK(inputs[2]),
        .PHI1_FB(inputs[1]),
        .PHI2_FB(inputs[0]),
        .PHI1(outputs[3]),
        .PHI2(outputs[2]),
        .RST(outputs[1]),
        .READY(outputs[0])
    );

endmodule
