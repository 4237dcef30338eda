// -----------------------------------------------------------------------------
// ctrl_reset_tb.sv  reset of the control register with unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module ctrl_reset_tb;

    // -------------------------------------------------------------------------
    // One controller per level combination of SCK, SDI and CSB
    // -------------------------------------------------------------------------
    // Each lane holds SCK, SDI and CSB at its own levels through reset. The
    // lane number is sck + 4 sdi + 16 csb, where 0, 1, 2 and 3 stand for the
    // levels 0, 1, X and Z.
    localparam int LANES = 64;

    logic             rst_n;
    logic [LANES-1:0] sck, sdi, csb;
    logic [LANES-1:0] test;
    logic [4*LANES-1:0] trim;

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        guntra_ctrl ctrl (.rst_n, .sck(sck[lane]), .sdi(sdi[lane]), .csb(csb[lane]),
                          .trim(trim[4*lane +: 4]), .test(test[lane]));
    end

    function automatic logic level(input int lane, input int pin);
        case ((lane >> (2 * pin)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic string lane_name(input int lane);
        return $sformatf("lane %0d (sck %b, sdi %b, csb %b)", lane, level(lane, 0), level(lane, 1), level(lane, 2));
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int checks = 0, failures = 0, unknown_outputs = 0;

    task automatic fail(input string name, input string detail);
        failures++;
        $display("FAIL %s: %s", name, detail);
    endtask

    // unknown output bits, then the reset value, in every lane
    task automatic look(input string when);
        logic [3:0] lane_trim;
        int         bits;
        for (int lane = 0; lane < LANES; lane++) begin
            lane_trim = trim[4*lane +: 4];
            bits = $isunknown(test[lane]);
            for (int bit_index = 0; bit_index < 4; bit_index++)
                bits += $isunknown(lane_trim[bit_index]);
            unknown_outputs += bits;
            if (bits > 0)
                $display("UNKNOWN %0d of 5 bits, %s, %s: trim %b test %b",
                         bits, when, lane_name(lane), lane_trim, test[lane]);
            checks++;
            if (lane_trim !== 4'd7 || test[lane] !== 1'b0)
                fail({"reset value, ", when}, $sformatf("%s: trim %b test %b, expected trim 0111 test 0",
                                                        lane_name(lane), lane_trim, test[lane]));
        end
    endtask

    task automatic check_all(input string name, input logic [3:0] trim_expected, input logic test_expected);
        logic [3:0] lane_trim;
        for (int lane = 0; lane < LANES; lane++) begin
            lane_trim = trim[4*lane +: 4];
            checks++;
            if (lane_trim !== trim_expected || test[lane] !== test_expected)
                fail(name, $sformatf("%s: trim %b test %b, expected trim %b test %b", lane_name(lane),
                                     lane_trim, test[lane], trim_expected, test_expected));
        end
    endtask

    // -------------------------------------------------------------------------
    // Drive, the same on every lane or each lane at its own levels
    // -------------------------------------------------------------------------
    task automatic drive(input logic sck_level, input logic sdi_level, input logic csb_level);
        sck = {LANES{sck_level}};
        sdi = {LANES{sdi_level}};
        csb = {LANES{csb_level}};
    endtask

    task automatic drive_lanes();
        for (int lane = 0; lane < LANES; lane++) begin
            sck[lane] = level(lane, 0);
            sdi[lane] = level(lane, 1);
            csb[lane] = level(lane, 2);
        end
    endtask

    // 10 MHz SCK, SDI moving on the falling edge
    task automatic clock_bits(input logic [31:0] bits, input int count);
        for (int index = count - 1; index >= 0; index--) begin
            sdi = {LANES{bits[index]}};
            #50;
            sck = '1;
            #50;
            sck = '0;
        end
    endtask

    task automatic frame(input logic [31:0] bits, input int count);
        csb = '0;
        clock_bits(bits, count);
        #50;
        csb = '1;
        #100;
    endtask

    // Inputs held through the release, then taken to idle: SDI and SCK low
    // first, CSB high last, so that only CSB may make an edge. The first
    // frame after it must load.
    task automatic release_and_settle(input string name);
        #50;
        rst_n = 1;
        #50;
        look({name, ", inputs held"});
        sdi = '0;
        sck = '0;
        #50;
        csb = '1;
        #50;
        look({name, ", inputs idle"});
        frame({1'b1, 4'd10}, 5);
        check_all({"first frame after reset, ", name}, 4'd10, 1'b1);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // Nothing is driven at time zero, where an edge can come before the
    // flops' processes wait for it.
    initial begin
        // power-up: reset from unknown, every lane at its levels
        #10;
        drive_lanes();
        #10;
        rst_n = 0;
        release_and_settle("power-up");

        // from a loaded register and a frame three bits in
        frame({1'b1, 4'd9}, 5);
        check_all("write before reset", 4'd9, 1'b1);
        csb = '0;
        clock_bits(32'b101, 3);
        rst_n = 0;
        #10;
        drive_lanes();
        release_and_settle("reset in a frame");

        // SCK running through reset, stopped at the lane's level
        frame({1'b0, 4'd12}, 5);
        check_all("write before reset", 4'd12, 1'b0);
        rst_n = 0;
        #10;
        drive_lanes();
        for (int edge_count = 0; edge_count < 6; edge_count++) begin
            #25;
            sck = '1;
            #25;
            sck = '0;
        end
        drive_lanes();
        release_and_settle("SCK running in reset");

        // inputs unknown before reset too: a register loaded from an unknown SDI
        drive(1'b0, 1'b0, 1'b1);
        #100;
        csb = '0;
        for (int index = 0; index < 5; index++) begin
            sdi = 'x;
            #50;
            sck = '1;
            #50;
            sck = '0;
        end
        #50;
        csb = '1;
        #100;
        drive_lanes();
        #10;
        rst_n = 0;
        release_and_settle("register unknown before reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("ctrl_reset_tb: end");
        $finish;
    end

    // a bench that hangs ends here, without its end line
    initial begin
        #1_000_000;
        $fatal(1, "ctrl_reset_tb: still running at 1 ms");
    end

endmodule
