// Sinc2 decimator by 256 that turns the modulator bitstream into 17-bit words.

module sinc2_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [16:0] data,       // 65536 at all ones
    output logic        valid       // one clk cycle every 256
);

    // Every sum wraps modulo 2^17, which the combs undo because a word never exceeds 2^16.
    logic [16:0] first_sum;
    logic [16:0] second_sum;
    logic [16:0] second_sum_held;
    logic [16:0] first_difference;
    logic [7:0]  phase;

    logic [16:0] first_sum_next;
    logic [16:0] second_sum_next;
    logic [16:0] frame_difference;

    assign first_sum_next  = first_sum + {16'd0, bit_in};
    assign second_sum_next = second_sum + first_sum_next;
    assign frame_difference = second_sum_next - second_sum_held;

    // INTEGRATORS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_sum  <= '0;
            second_sum <= '0;
            phase      <= '0;
        end else begin
            first_sum  <= first_sum_next;
            second_sum <= second_sum_next;
            phase      <= phase + 8'd1;
        end
    end

    // COMBS
    // They sample the sums that include the 256th bit of the frame, so the word
    // leaves on the same edge as the frame's last bit.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second_sum_held  <= '0;
            first_difference <= '0;
            data             <= '0;
            valid            <= 1'b0;
        end else begin
            valid <= (phase == 8'd255);
            if (phase == 8'd255) begin
                second_sum_held  <= second_sum_next;
                first_difference <= frame_difference;
                data             <= frame_difference - first_difference;
            end
        end
    end

endmodule
