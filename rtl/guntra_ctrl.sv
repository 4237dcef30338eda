// -----------------------------------------------------------------------------
// guntra_ctrl.sv  trim and test register with three-wire serial port
// -----------------------------------------------------------------------------

module guntra_ctrl (
    input  logic       rst_n,
    input  logic       sck,
    input  logic       sdi,
    input  logic       csb,
    output logic [3:0] trim,
    output logic       test
);

    localparam int          FRAME_BITS = 5;
    localparam logic [3:0]  TRIM_RESET = 4'd7;

    logic [FRAME_BITS-1:0] shift;
    logic [2:0]            count;
    logic                  frame_mark;
    logic                  frame_seen;
    logic                  first_bit;

    // Frame start, marked at CSB's fall: the mark is set unequal to
    // frame_seen, the SCK side's copy, whatever frames came before, so a
    // frame after CSB pulses with no SCK edge is still marked.
    always_ff @(negedge csb or negedge rst_n) begin
        if (!rst_n)
            frame_mark <= 1'b0;
        else
            frame_mark <= ~frame_seen;
    end

    // The first SCK edge of a frame restarts the bit count, so the count is
    // never cleared by the CSB edge that reads it.
    assign first_bit = frame_mark != frame_seen;

    // shift in, MSB first: TEST, TRIM[3:0]
    always_ff @(posedge sck or negedge rst_n) begin
        if (!rst_n) begin
            shift      <= '0;
            count      <= '0;
            frame_seen <= 1'b0;
        end else if (!csb) begin
            shift      <= {shift[FRAME_BITS-2:0], sdi};
            frame_seen <= frame_mark;
            if (first_bit)
                count <= 3'd1;
            // held at FRAME_BITS + 1 once a frame is too long
            else if (count <= FRAME_BITS)
                count <= count + 3'd1;
        end
    end

    // load on CSB release, only after exactly FRAME_BITS bits of this frame
    always_ff @(posedge csb or negedge rst_n) begin
        if (!rst_n) begin
            trim <= TRIM_RESET;
            test <= 1'b0;
        end else if (!first_bit && count == FRAME_BITS) begin
            trim <= shift[3:0];
            test <= shift[4];
        end
    end

endmodule
