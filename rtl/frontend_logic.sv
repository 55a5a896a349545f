// Digital top of the front end: the sinc2 decimator and the auto-zero sequencer on one clock.

module frontend_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    input  logic        az,
    output logic [16:0] data,
    output logic        valid,
    output logic        phase_z,
    output logic        phase_n
);

    sinc2_decimator decimator (.clk, .rst_n, .bit_in, .data, .valid);

    az_sequencer sequencer (.clk, .rst_n, .az, .phase_z, .phase_n);

endmodule
