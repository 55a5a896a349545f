// Testbench that counts unknown bits on the digital top's outputs from the moment reset is asserted.

`timescale 1ns / 1ps

module reset_tb;

    localparam int RUN_CYCLES = 600;     // past the second word and nine sequencer frames
    localparam int SEED = 7;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bit_in = 1'bx;
    logic        az = 1'b1;
    logic [16:0] data;
    logic        valid;
    logic        phase_z;
    logic        phase_n;

    integer unknown = 0;
    integer checks = 0;
    integer state = SEED;

    frontend_logic dut (.*);

    task automatic count_unknown(input string where);
        integer found = 0;
        for (int i = 0; i < 17; i++)
            if (data[i] !== 1'b0 && data[i] !== 1'b1)
                found++;
        if (valid !== 1'b0 && valid !== 1'b1)
            found++;
        if (phase_z !== 1'b0 && phase_z !== 1'b1)
            found++;
        if (phase_n !== 1'b0 && phase_n !== 1'b1)
            found++;
        if (found > 0 && unknown == 0)
            $display("first unknown output %s: data %b valid %b phase_z %b phase_n %b",
                     where, data, valid, phase_z, phase_n);
        unknown += found;
        checks++;
    endtask

    initial begin
        // ASYNCHRONOUS RESET, NO CLOCK
        // The flip-flops start unknown, and bit_in stays unknown until the clock runs. az is high
        // throughout, so the sequencer runs as soon as reset is released.
        #100;
        rst_n = 1'b0;
        #1;
        count_unknown("right after reset, no clock edge");

        // CLOCK IN RESET
        // The decimator's flip-flops take the rising edge and the sequencer's the falling one.
        repeat (4) begin
            #499 clk = 1'b1;
            #1 count_unknown("in reset, after a rising edge");
            #499 clk = 1'b0;
            #1 count_unknown("in reset, after a falling edge");
        end

        // RELEASE BETWEEN EDGES, THEN RANDOM BITS
        bit_in = 1'b0;
        #250 rst_n = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            #499 clk = 1'b1;
            #1 count_unknown($sformatf("at cycle %0d after release", cycle));
            #499 clk = 1'b0;
            bit_in = $unsigned($random(state)) % 2;
            #1 count_unknown($sformatf("after the falling edge of cycle %0d", cycle));
        end

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
