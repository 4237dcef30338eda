// -----------------------------------------------------------------------------
// model_tb.sv  lock step and locked ripple of the loop model
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_tb;

    logic       ref_clk = 0;
    logic [3:0] trim;
    logic       test = 0;
    int         modulus;
    logic       fb;
    real        fb_time, vtune, atest;

    guntra_loop loop (.ref_clk, .trim, .test, .modulus, .fb, .fb_time, .vtune, .atest);

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    int    code, n_start, n_step, edges_file, vtune_file;
    real   step_ns, stop_ns, sample_from_ns, sample_ns;
    string edges_path, vtune_path;

    initial begin
        if (!$value$plusargs("code=%d", code))         $fatal(1, "model_tb: +code missing");
        if (!$value$plusargs("n_start=%d", n_start))   $fatal(1, "model_tb: +n_start missing");
        if (!$value$plusargs("n_step=%d", n_step))     n_step = n_start;
        if (!$value$plusargs("step_ns=%f", step_ns))   step_ns = -1.0;
        if (!$value$plusargs("stop_ns=%f", stop_ns))   $fatal(1, "model_tb: +stop_ns missing");
        if (!$value$plusargs("edges=%s", edges_path))  $fatal(1, "model_tb: +edges missing");
        trim    = code[3:0];
        modulus = n_start;
        edges_file = $fopen(edges_path, "w");
        if (edges_file == 0) $fatal(1, "model_tb: %s not writable", edges_path);

        if ($value$plusargs("vtune=%s", vtune_path)) begin
            if (!$value$plusargs("sample_from_ns=%f", sample_from_ns)) $fatal(1, "model_tb: +sample_from_ns missing");
            if (!$value$plusargs("sample_ns=%f", sample_ns))           $fatal(1, "model_tb: +sample_ns missing");
            vtune_file = $fopen(vtune_path, "w");
            if (vtune_file == 0) $fatal(1, "model_tb: %s not writable", vtune_path);
            fork
                begin
                    #(sample_from_ns);
                    while ($realtime < stop_ns) begin
                        $fdisplay(vtune_file, "%.15e %.15e", $realtime * 1e-9, loop.vtune_now($realtime * 1e-9));
                        #(sample_ns);
                    end
                end
            join_none
        end

        if (step_ns > 0.0) begin
            #(step_ns);
            modulus = n_step;
        end
    end

    // -------------------------------------------------------------------------
    // REF from t_align, every 1/f_ref
    // -------------------------------------------------------------------------
    // the model has read its parameters by 0.5 ns
    initial begin
        #0.5;
        #(loop.t_align * 1e9 - 0.5);
        forever begin
            ref_clk = 1;
            #(0.5e9 / loop.f_ref);
            ref_clk = 0;
            #(0.5e9 / loop.f_ref);
        end
    end

    always @(posedge fb) $fdisplay(edges_file, "%.15e", fb_time);

    initial begin
        wait (stop_ns > 0.0);
        #(stop_ns);
        $fclose(edges_file);
        if (vtune_file) $fclose(vtune_file);
        $finish;
    end

endmodule
