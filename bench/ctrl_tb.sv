// -----------------------------------------------------------------------------
// ctrl_tb.sv  serial register writes around the loop model
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module ctrl_tb;

    logic       rst_n, sck, sdi, csb;
    logic [3:0] trim;
    logic       test;
    logic       ref_clk = 0;
    int         modulus = 850;
    logic       fb;
    real        fb_time, vtune, atest;

    guntra_ctrl ctrl (.rst_n, .sck, .sdi, .csb, .trim, .test);
    guntra_loop loop (.ref_clk, .trim, .test, .modulus, .fb, .fb_time, .vtune, .atest);

    // -------------------------------------------------------------------------
    // Serial timing, 10 MHz SCK
    // -------------------------------------------------------------------------
    // SDI moves on the falling SCK edge, so it is set up and held 50 ns on
    // each side of the rising edge that samples it.
    localparam real SCK_HALF = 50.0;
    localparam real CSB_LEAD = 50.0;    // CSB low to the first rising SCK edge
    localparam real CSB_LAG  = 50.0;    // last falling SCK edge to CSB high
    localparam real CSB_IDLE = 100.0;

    // -------------------------------------------------------------------------
    // Loop limits
    // -------------------------------------------------------------------------
    localparam real F_REF      = 2e6;
    localparam real LOCK_PPM   = 10.0;
    localparam real STEP_PPM   = 1000.0;
    localparam real LOCK_BOUND = 100e-6;  // step to the end of the last window off
    localparam real RUN_AFTER  = 150e-6;
    localparam real HOLD_TIME  = 20e-6;   // N stepped with TEST high
    localparam real HOLD_VTUNE = 1e-3;    // one 5 ns UP pulse leaves 1 mV on the filter
    localparam real ATEST_TOL  = 1e-6;

    // -------------------------------------------------------------------------
    // Check bookkeeping
    // -------------------------------------------------------------------------
    int          checks = 0, failures = 0;
    logic [3:0]  trim_expected = 4'd7;
    logic        test_expected = 1'b0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic string outputs();
        return $sformatf("trim %b test %b, expected trim %b test %b", trim, test, trim_expected, test_expected);
    endfunction

    task automatic check_outputs(input string name);
        check(trim === trim_expected && test === test_expected, name, outputs());
    endtask

    // -------------------------------------------------------------------------
    // Outputs move only at a CSB rise or in reset
    // -------------------------------------------------------------------------
    realtime csb_rise_at = -1.0;
    int      changes = 0;

    always @(posedge csb) csb_rise_at = $realtime;

    always @(trim or test) begin
        changes++;
        if (rst_n === 1'b1)
            check($realtime == csb_rise_at, "output change only at a CSB rise",
                  $sformatf("trim %b test %b at %.1f ns, last CSB rise at %.1f ns",
                            trim, test, $realtime, csb_rise_at));
    end

    // -------------------------------------------------------------------------
    // REF from t_align, every 500 ns
    // -------------------------------------------------------------------------
    initial begin
        #20;
        forever begin
            ref_clk = 1;
            #250;
            ref_clk = 0;
            #250;
        end
    end

    real fb_edges [$];

    always @(posedge fb) fb_edges.push_back(fb_time);

    // -------------------------------------------------------------------------
    // Serial port driver
    // -------------------------------------------------------------------------
    // bits go out MSB first, from bit count - 1
    task automatic clock_bits(input logic [31:0] bits, input int count);
        for (int index = count - 1; index >= 0; index--) begin
            sdi = bits[index];
            #(SCK_HALF);
            sck = 1;
            #(SCK_HALF);
            sck = 0;
        end
    endtask

    task automatic frame(input logic [31:0] bits, input int count);
        csb = 0;
        #(CSB_LEAD - SCK_HALF);
        clock_bits(bits, count);
        #(CSB_LAG);
        csb = 1;
        #(CSB_IDLE);
    endtask

    function automatic string code_name(input logic [3:0] code, input logic test_bit);
        return $sformatf("code %0d test %0d", code, test_bit);
    endfunction

    task automatic check_atest(input string name);
        real expected;
        expected = test_expected ? loop.i_up[trim_expected] * loop.r_filter / 8.0 : 0.0;
        check($abs(atest - expected) <= ATEST_TOL, name,
              $sformatf("atest %.6f V, expected %.6f V", atest, expected));
    endtask

    // A good frame, with the outputs checked just before CSB rises and after.
    task automatic write(input logic [3:0] code, input logic test_bit);
        string      name;
        logic [3:0] trim_before;
        logic       test_before;
        int         seen;
        name        = code_name(code, test_bit);
        trim_before = trim;
        test_before = test;
        seen        = changes;
        csb = 0;
        #(CSB_LEAD - SCK_HALF);
        clock_bits({test_bit, code}, 5);
        #(CSB_LAG);
        check(changes == seen && trim === trim_before && test === test_before,
              {"held until CSB rises, ", name},
              $sformatf("trim %b test %b, before the frame trim %b test %b", trim, test, trim_before, test_before));
        csb = 1;
        trim_expected = code;
        test_expected = test_bit;
        #(CSB_IDLE);
        check_outputs({"write ", name});
        check_atest({"ATEST after write ", name});
    endtask

    task automatic check_unchanged(input string name, input int changes_before);
        check(changes == changes_before && trim === trim_expected && test === test_expected,
              {"malformed frame ignored, ", name},
              $sformatf("%s, %0d output changes", outputs(), changes - changes_before));
    endtask

    // Frames that must change nothing, each after a write of the start code.
    // They carry fill bits only, and a load would put fill bits on TRIM, which
    // the start codes 7 and 8 do not hold. A case with no SCK edge in a frame
    // first takes four fill bits into the shift register, so that a load there
    // would show as well.
    task automatic malformed_frames(input logic fill, input logic [3:0] code, input logic test_bit);
        logic [31:0] bits;
        int          seen;
        int          wrong_lengths [5];
        bits = {32{fill}};
        wrong_lengths = '{4, 6, 1, 13, 21};

        // lengths past FRAME_BITS check that the count holds there, not wraps
        foreach (wrong_lengths[index]) begin
            write(code, test_bit);
            seen = changes;
            frame(bits, wrong_lengths[index]);
            check_unchanged($sformatf("%0d bit%s", wrong_lengths[index], wrong_lengths[index] == 1 ? "" : "s"),
                            seen);
        end

        write(code, test_bit);
        seen = changes;
        frame(bits, 4);
        frame(bits, 0);
        check_unchanged("4 bits, then CSB pulse without SCK", seen);

        // CSB released after two bits, SCK low
        write(code, test_bit);
        seen = changes;
        csb = 0;
        #(CSB_LEAD - SCK_HALF);
        clock_bits(bits, 2);
        #(CSB_LAG);
        csb = 1;
        #(CSB_IDLE);
        check_unchanged("CSB released after 2 bits", seen);

        // CSB released with SCK high in the fourth bit, SCK then falls with CSB high
        write(code, test_bit);
        seen = changes;
        csb = 0;
        #(CSB_LEAD - SCK_HALF);
        clock_bits(bits, 3);
        sdi = fill;
        #(SCK_HALF);
        sck = 1;
        #(SCK_HALF / 2);
        csb = 1;
        #(SCK_HALF / 2);
        sck = 0;
        #(CSB_IDLE);
        check_unchanged("CSB released with SCK high in bit 4", seen);

        // five bits split over two CSB low times
        write(code, test_bit);
        seen = changes;
        frame(bits, 2);
        frame(bits, 3);
        check_unchanged("frame split 2 and 3", seen);

        // SCK edges with CSB high count for nothing
        write(code, test_bit);
        seen = changes;
        frame(bits, 4);
        sdi = fill;
        clock_bits(bits, 5);
        #(CSB_IDLE);
        frame(bits, 0);
        check_unchanged("4 bits, 5 SCK edges with CSB high, then CSB pulse without SCK", seen);

        write(code, test_bit);
        seen = changes;
        clock_bits(bits, 1);
        #(CSB_IDLE);
        frame(bits, 4);
        check_unchanged("1 SCK edge with CSB high, then 4 bits", seen);

        write(code, test_bit);
        seen = changes;
        frame(bits, 4);
        clock_bits(bits, 6);
        #(CSB_IDLE);
        check_unchanged("4 bits, then 6 SCK edges with CSB high", seen);
    endtask

    // CSB pulses with no SCK edge, then a write of a code other than the one
    // held, so that a refused write shows on TRIM and TEST.
    task automatic empty_pulses_then_write(input int pulses, input logic [3:0] code, input logic test_bit);
        string name;
        int    seen;
        if (pulses == 1)
            name = "1 CSB pulse without SCK";
        else
            name = $sformatf("%0d CSB pulses without SCK", pulses);
        seen = changes;
        for (int pulse = 0; pulse < pulses; pulse++)
            frame('0, 0);
        check_unchanged(name, seen);
        write(code, test_bit);
        check_outputs({"write after ", name, ", ", code_name(code, test_bit)});
    endtask

    // -------------------------------------------------------------------------
    // FB frequency over ten-cycle windows
    // -------------------------------------------------------------------------
    // Windows are taken between FB edges and belong to the time of their last
    // edge. Those that end in (t_from, t_to] are examined.
    task automatic windows(input real t_from, input real t_to,
                           output real worst_ppm, output real last_ppm, output real last_off_at);
        real error_ppm;
        worst_ppm   = 0.0;
        last_ppm    = -1.0;
        last_off_at = t_from;
        for (int index = 10; index < fb_edges.size(); index++) begin
            if (fb_edges[index] > t_from && fb_edges[index] <= t_to) begin
                error_ppm = $abs(10.0 / (fb_edges[index] - fb_edges[index - 10]) / F_REF - 1.0) * 1e6;
                if (error_ppm > worst_ppm) worst_ppm = error_ppm;
                if (error_ppm > LOCK_PPM) last_off_at = fb_edges[index];
                last_ppm = error_ppm;
            end
        end
    endtask

    task automatic check_lock(input string name, input real t_from, input real t_to);
        real worst_ppm, last_ppm, last_off_at, settle;
        windows(t_from, t_to, worst_ppm, last_ppm, last_off_at);
        settle = last_off_at - t_from;
        check(worst_ppm > STEP_PPM, {"loop disturbed, ", name},
              $sformatf("largest window error %.1f ppm, no more than %.0f ppm", worst_ppm, STEP_PPM));
        check(last_ppm >= 0.0 && last_ppm <= LOCK_PPM, {"locked at the end, ", name},
              $sformatf("last window %.3f ppm off, limit %.0f ppm", last_ppm, LOCK_PPM));
        check(settle <= LOCK_BOUND, {"locked within 100 us, ", name},
              $sformatf("last window over %.0f ppm ends %.2f us after the start", LOCK_PPM, settle * 1e6));
        $display("note %s: settled %.2f us after the start, largest error %.0f ppm",
                 name, settle * 1e6, worst_ppm);
    endtask

    // N changes 250 ns after a REF edge, half way to the next.
    task automatic step_modulus(input int n, output real t_step);
        @(posedge ref_clk);
        #250;
        modulus = n;
        t_step  = $realtime * 1e-9;
    endtask

    task automatic lock_step(input logic [3:0] code, input int n);
        real   t_step;
        string name;
        name = $sformatf("code %0d, N %0d to %0d", code, modulus, n);
        write(code, 1'b0);
        step_modulus(n, t_step);
        #(RUN_AFTER * 1e9);
        check_lock(name, t_step, t_step + RUN_AFTER);
    endtask

    // -------------------------------------------------------------------------
    // TEST high: UP into the replica, VTUNE held while FB drifts
    // -------------------------------------------------------------------------
    task automatic test_hold(input logic [3:0] code, input int n);
        real t_step, t_release, v_start, v_now, drift, worst_ppm, last_ppm, last_off_at;
        string name;
        name = $sformatf("code %0d, N %0d to %0d with TEST high", code, modulus, n);
        write(code, 1'b1);
        v_start = loop.vtune_now($realtime * 1e-9);
        drift   = 0.0;
        step_modulus(n, t_step);
        while ($realtime * 1e-9 < t_step + HOLD_TIME) begin
            #10;
            v_now = loop.vtune_now($realtime * 1e-9);
            if ($abs(v_now - v_start) > drift) drift = $abs(v_now - v_start);
        end
        check(drift <= HOLD_VTUNE, {"VTUNE held, ", name},
              $sformatf("VTUNE moved %.3f mV from %.6f V, limit %.1f mV", drift * 1e3, v_start, HOLD_VTUNE * 1e3));
        windows(t_step, $realtime * 1e-9, worst_ppm, last_ppm, last_off_at);
        check(last_ppm > STEP_PPM, {"FB off frequency, ", name},
              $sformatf("last window %.1f ppm off, no more than %.0f ppm", last_ppm, STEP_PPM));
        $display("note %s: VTUNE moved %.3f uV, FB %.0f ppm off", name, drift * 1e6, last_ppm);

        write(code, 1'b0);
        t_release = $realtime * 1e-9;
        #(RUN_AFTER * 1e9);
        check_lock($sformatf("code %0d, N %0d after TEST low", code, n), t_release, t_release + RUN_AFTER);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // The port and reset are driven from 0.5 ns, before the model reads TRIM
    // and TEST at 1 ns. An edge at time zero can come before the flops'
    // processes wait for it, and the bit count, cleared only through CSB,
    // would then stay unknown and drop the first frame.
    initial begin
        #0.5;
        csb   = 1;
        sck   = 0;
        sdi   = 0;
        rst_n = 0;
        #100;
        check_outputs("reset value in reset");
        rst_n = 1;
        #100;
        check_outputs("reset value after reset");
        check_atest("ATEST after reset");

        // writes over the code range and both TEST levels
        write(4'd0,  1'b0);
        write(4'd15, 1'b0);
        write(4'd7,  1'b0);
        write(4'd10, 1'b1);
        write(4'd5,  1'b1);
        write(4'd0,  1'b1);
        write(4'd15, 1'b1);
        write(4'd15, 1'b1);
        write(4'd3,  1'b0);
        write(4'd12, 1'b1);
        write(4'd9,  1'b0);
        write(4'd6,  1'b1);
        write(4'd7,  1'b0);

        // malformed frames from 7 with TEST low, then from 8 with TEST high
        malformed_frames(1'b1, 4'd7, 1'b0);
        malformed_frames(1'b0, 4'd8, 1'b1);

        // writes after CSB pulses without SCK, each to another code and TEST
        // level, and the production order: a trim read in TEST, a CSB pulse
        // without SCK, then the final write with TEST low
        write(4'd7, 1'b0);
        empty_pulses_then_write(1, 4'd11, 1'b0);
        empty_pulses_then_write(1, 4'd2,  1'b1);
        empty_pulses_then_write(2, 4'd13, 1'b0);
        empty_pulses_then_write(3, 4'd4,  1'b1);
        empty_pulses_then_write(3, 4'd14, 1'b0);
        write(4'd9, 1'b1);
        empty_pulses_then_write(1, 4'd5,  1'b0);

        // reset within a frame, the rest of the frame then ignored
        csb = 0;
        #(CSB_LEAD - SCK_HALF);
        clock_bits(32'b000, 3);
        rst_n = 0;
        trim_expected = 4'd7;
        test_expected = 1'b0;
        #100;
        rst_n = 1;
        #100;
        check_outputs("reset within a frame");
        clock_bits(32'b00, 2);
        #(CSB_LAG);
        csb = 1;
        #(CSB_IDLE);
        check_outputs("frame cut by reset ignored");

        // back-to-back frames at the shortest CSB high time
        write(4'd13, 1'b1);
        write(4'd2,  1'b0);
        write(4'd7,  1'b0);

        // lock with the written code
        #2000;
        lock_step(4'd0,  858);
        lock_step(4'd15, 850);
        test_hold(4'd12, 858);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("ctrl_tb: end");
        $finish;
    end

    // a bench that hangs ends here, without its end line
    initial begin
        #2_000_000;
        $fatal(1, "ctrl_tb: still running at 2 ms");
    end

endmodule
