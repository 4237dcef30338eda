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
    logic                  frame_clear_n;

    // A high CSB holds the bit count clear, so every frame starts from zero.
    assign frame_clear_n = rst_n & ~csb;

    // shift in, MSB first: TEST, TRIM[3:0]
    always_ff @(posedge sck or negedge rst_n) begin
        if (!rst_n)
            shift <= '0;
        else if (!csb)
            shift <= {shift[FRAME_BITS-2:0], sdi};
    end

    // bit count, held at FRAME_BITS + 1 once a frame is too long
    always_ff @(posedge sck or negedge frame_clear_n) begin
        if (!frame_clear_n)
            count <= '0;
        else if (count <= FRAME_BITS)
            count <= count + 3'd1;
    end

    // load on CSB release, only after exactly FRAME_BITS bits
    always_ff @(posedge csb or negedge rst_n) begin
        if (!rst_n) begin
            trim <= TRIM_RESET;
            test <= 1'b0;
        end else if (count == FRAME_BITS) begin
            trim <= shift[3:0];
            test <= shift[4];
        end
    end

endmodule
