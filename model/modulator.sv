// Real-number model of the first-order delta-sigma modulator, from the input current to dout.

`timescale 1ns / 1ps

module modulator (
    input  logic   clk,
    input  logic   rst_n,
    input  real    iin,
    output logic   dout,

    // PREAMP
    input  real    z_ohm,
    input  real    vp_rest,
    input  real    vp_rest_az,      // rest level with the nulling amplifier on
    input  logic   az,
    input  real    vp_low,
    input  real    vp_high,
    input  real    pole_hz,
    input  real    noise_a_rthz,

    // INTEGRATOR
    input  real    rin_cint_s,
    input  real    rdac_cint_s,
    input  real    vp_null,
    input  real    integrator_gain,
    input  real    vi_low,
    input  real    vi_high,

    // COMPARATOR AND DAC
    input  real    comparator_offset_v,
    input  real    vd_low,
    input  real    vd_high,

    // SHARED
    input  real    vcm,
    input  real    clock_hz,
    input  integer seed
);

    localparam real PI = 3.14159265358979323846;

    real    vp;
    real    vi;
    real    vd;
    real    target;          // preamp output that the held input calls for
    real    noise;           // input noise current, held for one clock period
    real    h;               // half period, s
    real    vi_next;
    real    vp_next;
    logic   decision;
    logic   level;           // last known clock level
    event   clock_edge;
    integer noise_state;

    // Box-Muller on two draws, the first kept off zero for the logarithm
    function automatic real gaussian();
        real first, second;
        first = ($unsigned($random(noise_state)) + 1.0) / 4294967296.0;
        second = $unsigned($random(noise_state)) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // PRESET AT TIME ZERO

    // The zero delay lets the top drive every input from its own initial block before the preset reads them.
    initial begin
        #0;
        level = clk;
        noise_state = seed;
        noise = 0.0;
        decision = 1'b0;
        dout = 1'b0;
        vd = vd_low;
        vi = vcm;
        target = (az ? vp_rest_az : vp_rest) - z_ohm * iin;
        vp = target < vp_low ? vp_low : (target > vp_high ? vp_high : target);
    end

    // CLOCK EDGES

    // Changes from or to an unknown level are skipped, so that a bench which starts its clock from x
    // does not step the model at time zero.
    always @(clk) begin
        if ((clk ^ level) === 1'b1)
            -> clock_edge;
        level = clk;
    end

    // HALF-PERIOD STEP AT EVERY EDGE

    // The step covers the half period that ends at this edge, with vp, vd and the preamp target held
    // over it, so vi and vp are the values at the edge until the next one.
    always @(clock_edge) begin
        h = 0.5 / clock_hz;
        vi_next = vi - h * ((vp - vp_null) / rin_cint_s + (vd - vcm) / rdac_cint_s)
                     - h * (vi - vcm) / (rin_cint_s * integrator_gain);
        vp_next = vp + (1.0 - $exp(-2.0 * PI * pole_hz * h)) * (target - vp);
        vi = vi_next < vi_low ? vi_low : (vi_next > vi_high ? vi_high : vi_next);
        vp = vp_next < vp_low ? vp_low : (vp_next > vp_high ? vp_high : vp_next);

        // comparator on the rising edge, flip-flop and DAC on the falling one
        if (clk) begin
            decision = vi > vcm + comparator_offset_v;
            noise = noise_a_rthz * $sqrt(clock_hz / 2.0) * gaussian();
        end else if (rst_n) begin
            dout = decision;
            vd = dout ? vd_high : vd_low;
        end

        target = (az ? vp_rest_az : vp_rest) - z_ohm * (iin + noise);
    end

    always @(negedge rst_n) begin
        dout = 1'b0;
        vd = vd_low;
    end

endmodule
