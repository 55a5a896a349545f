// Wrapper of the auto-zero sequencer for ngspice's d_cosim, with one input and one output vector.

`timescale 1ns / 1ps

module az_sequencer_cosim (
    input  wire [2:0] inputs,      // {az, rst_n, clk}
    output wire [1:0] phases       // {phase_n, phase_z}
);

    // d_cosim maps the instance's first digital node to the most significant bit of each vector.
    az_sequencer sequencer (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .az(inputs[2]),
        .phase_z(phases[0]),
        .phase_n(phases[1])
    );

endmodule
