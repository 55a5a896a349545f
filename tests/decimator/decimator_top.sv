// Testbench top that feeds the modulator model's bitstream, or a held level, to the sinc2 decimator.

`timescale 1ns / 1ps

module decimator_top (
    input  logic        rst_n,
    input  logic        forced,         // bit_in from forced_level instead of the model
    input  logic        forced_level,
    output logic        clk,
    output logic        bit_in,
    output logic [16:0] data,
    output logic        valid
);

    localparam real PI = 3.14159265358979323846;
    localparam real CLOCK_HZ = 1e6;
    localparam real FIRST_RISING_NS = 500.0;
    localparam real VCM = 0.45;

    real    iin = 0.0;
    real    offset_a = 0.0;
    real    amplitude_a = 0.0;
    real    frequency_hz = 0.0;
    real    half_ns;

    real    z_ohm, vp_rest, vp_low, vp_high, pole_hz, noise_a_rthz;
    real    rin_cint_s, rdac_cint_s, vp_null, integrator_gain, vi_low, vi_high;
    real    comparator_offset_v, vd_low, vd_high;
    real    vcm = VCM;
    real    clock_hz = CLOCK_HZ;
    integer seed;
    logic   dout;

    modulator model (
        .clk, .rst_n(1'b1), .iin, .dout,
        .z_ohm, .vp_rest, .vp_rest_az(vp_rest), .az(1'b0), .vp_low, .vp_high, .pole_hz, .noise_a_rthz,
        .rin_cint_s, .rdac_cint_s, .vp_null, .integrator_gain, .vi_low, .vi_high,
        .comparator_offset_v, .vd_low, .vd_high,
        .vcm, .clock_hz, .seed
    );

    assign bit_in = forced ? forced_level : dout;

    sinc2_decimator decimator (.clk, .rst_n, .bit_in, .data, .valid);

    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "missing plusarg +%s", name);
    endtask

    // PLUSARGS

    // Read at time zero, ahead of the model's preset, which waits one delta.
    initial begin
        require("z_ohm", z_ohm);
        require("vp_rest", vp_rest);
        require("vp_low", vp_low);
        require("vp_high", vp_high);
        require("pole_hz", pole_hz);
        require("noise_a_rthz", noise_a_rthz);
        require("rin_cint_s", rin_cint_s);
        require("rdac_cint_s", rdac_cint_s);
        require("vp_null", vp_null);
        require("integrator_gain", integrator_gain);
        require("vi_low", vi_low);
        require("vi_high", vi_high);
        require("comparator_offset_v", comparator_offset_v);
        require("vd_low", vd_low);
        require("vd_high", vd_high);
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "missing plusarg +seed");
    end

    // CLOCK

    initial begin
        half_ns = 0.5e9 / CLOCK_HZ;
        clk = 1'b0;
        #(FIRST_RISING_NS);
        forever begin
            clk = 1'b1;
            #(half_ns);
            clk = 1'b0;
            #(half_ns);
        end
    end

    // INPUT

    // The current changes a quarter period before every edge, to its value at that edge, so that
    // the model never samples it in the time step where it changes.
    initial begin
        #(FIRST_RISING_NS - 0.25e9 / CLOCK_HZ);
        forever begin
            iin = offset_a + amplitude_a * $sin(2.0 * PI * frequency_hz * ($realtime + 0.25e9 / CLOCK_HZ) * 1e-9);
            #(0.5e9 / CLOCK_HZ);
        end
    end

endmodule
