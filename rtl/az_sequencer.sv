// Phase sequencer of the preamp's auto-zero mode, clocked on the falling edge of clk.

module az_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic az,           // static mode pin, asynchronous to clk
    output logic phase_z,      // nulling amplifier zeroes its own offset
    output logic phase_n       // nulling amplifier corrects A1
);

    localparam logic [5:0] Z_LAST  = 6'd30;
    localparam logic [5:0] N_FIRST = 6'd32;
    localparam logic [5:0] N_LAST  = 6'd62;

    logic [1:0] az_sync;
    logic       running;
    logic [5:0] count;         // position in the 64-cycle frame

    assign running = az_sync[1];

    // SYNCHRONISER
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            az_sync <= '0;
        else
            az_sync <= {az_sync[0], az};
    end

    // FRAME COUNTER
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (!running)
            count <= '0;
        else
            count <= count + 6'd1;
    end

    // PHASES
    // Decoded from the count before it steps, so each phase is registered and lags the count by one
    // cycle. Position 31 and 63 leave both phases low for the non-overlap.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_z <= 1'b0;
            phase_n <= 1'b0;
        end else begin
            phase_z <= running && count <= Z_LAST;
            phase_n <= running && count >= N_FIRST && count <= N_LAST;
        end
    end

endmodule
