// Testbench that runs the modulator model on plusargs and records it at every falling clock edge.

`timescale 1ns / 1ps

module modulator_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real RESET_RELEASE_NS = 300.0;

    logic   clk = 1'b0;
    logic   rst_n = 1'b0;
    logic   dout;
    real    iin;

    real    z_ohm, vp_rest, vp_low, vp_high, pole_hz, noise_a_rthz;
    real    vp_rest_az;
    logic   az;
    integer az_level;
    real    rin_cint_s, rdac_cint_s, vp_null, integrator_gain, vi_low, vi_high;
    real    comparator_offset_v, vd_low, vd_high;
    real    vcm, clock_hz, first_rising_s;
    real    input_a, sine_a, sine_hz;
    integer seed, falling_edges;
    string  record;

    integer stream;
    integer edges = 0;
    real    edge_ns;
    real    half_ns;
    real    radians_per_ns;

    modulator dut (.*);

    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "missing plusarg +%s", name);
    endtask

    task automatic require_integer(input string name, output integer value);
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "missing plusarg +%s", name);
    endtask

    // PLUSARGS

    initial begin
        require("z_ohm", z_ohm);
        require("vp_rest", vp_rest);
        require("vp_rest_az", vp_rest_az);
        require_integer("az", az_level);
        az = az_level != 0;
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
        require("vcm", vcm);
        require("clock_hz", clock_hz);
        require("first_rising_s", first_rising_s);
        require("input_a", input_a);
        require("sine_a", sine_a);
        require("sine_hz", sine_hz);
        require_integer("seed", seed);
        require_integer("falling_edges", falling_edges);
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "missing plusarg +record");
        if (falling_edges < 1)
            $fatal(1, "+falling_edges must be at least 1");

        half_ns = 0.5e9 / clock_hz;
        radians_per_ns = 2.0 * PI * sine_hz * 1e-9;
        iin = input_a;
        stream = $fopen(record, "w");
        if (stream == 0)
            $fatal(1, "cannot open %s", record);
        $fwrite(stream, "time vi vp bit\n");

        fork
            clock();
            drive_input();
            #(RESET_RELEASE_NS) rst_n = 1'b1;
        join_none
    end

    // CLOCK

    task clock();
        #(first_rising_s * 1e9);
        forever begin
            clk = 1'b1;
            #(half_ns);
            clk = 1'b0;
            #(half_ns);
        end
    endtask

    // INPUT

    // The input changes a quarter period before every edge, to its value at that edge, so that the
    // model never samples it in the same time step as it changes.
    task drive_input();
        #(first_rising_s * 1e9 - 0.5 * half_ns);
        forever begin
            iin = input_a + sine_a * $sin(radians_per_ns * ($realtime + 0.5 * half_ns));
            #(half_ns);
        end
    endtask

    // RECORD

    // A row is written a quarter period after its edge, when the model has stepped to the edge and
    // the flip-flop has taken the new bit.
    always @(negedge clk) begin
        edge_ns = $realtime;
        #(0.5 * half_ns);
        $fwrite(stream, "%.12e %.12e %.12e %0d\n", edge_ns * 1e-9, dut.vi, dut.vp, dout);
        edges = edges + 1;
        if (edges == falling_edges) begin
            @(posedge clk);
            $fclose(stream);
            $finish;
        end
    end

endmodule
