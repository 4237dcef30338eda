// -----------------------------------------------------------------------------
// guntra_loop.sv  real-number model of the Guntra loop
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module guntra_loop (
    input  logic       ref_clk,
    input  logic [3:0] trim,
    input  logic       test,
    input  int         modulus,
    output logic       fb,
    output real        fb_time,
    output real        vtune,
    output real        atest
);

    // -------------------------------------------------------------------------
    // Parameters, nominal until a block-run file is read
    // -------------------------------------------------------------------------
    // Times in seconds, currents in amperes, charges in coulombs.
    real i_up [16];             // static UP current per code
    real i_dn [16];             // static DOWN current per code
    real q_pulse     = 0.0;     // UP minus DOWN charge per reset pulse
    real i_leak      = 0.0;     // OUT leakage, into OUT positive
    real t_reset     = 2.5e-9;  // coincident UP and DOWN pulse
    real r_filter    = 288e3;
    real c1          = 47e-12;
    real c2          = 2.5e-12; // filter and pump output at VTUNE
    real c_port      = 0.5e-12; // VCO tuning port
    real kv          = 100e6;   // Hz/V
    real f_band      = 1708e6;  // VCO frequency at v_center
    real v_center    = 0.8;
    real f_ref       = 2e6;
    real t_align     = 20e-9;   // first REF rising edge
    real vtune_start = -1.0;    // below 0: start locked
    real sample_step = 0.0;     // VTUNE output refresh, 0 for events only

    // -------------------------------------------------------------------------
    // Derived quantities
    // -------------------------------------------------------------------------
    real c2_total, c_total, tau_filter, t_ref;

    // -------------------------------------------------------------------------
    // State at time t_state
    // -------------------------------------------------------------------------
    // charge is c1 * v1 + c2_total * v2 and spread is v2 - v1, where v1 is the
    // C1 node and v2 is VTUNE. phase counts divided cycles since time zero.
    real t_state, charge, spread, phase;
    int  edges;
    bit  up_on, dn_on, resetting;
    real t_reset_end, t_next_fb;
    int  n_now;

    // TRIM and TEST over the interval being solved; an input change wakes
    // the scheduler, which closes the interval before taking the new value
    logic [3:0] trim_used;
    logic       test_used;

    // -------------------------------------------------------------------------
    // Filter and VCO between events
    // -------------------------------------------------------------------------
    function automatic real pump_current(bit up, bit dn);
        real current;
        current = i_leak;
        if (!test_used) begin
            if (up) current = current + i_up[trim_used];
            if (dn) current = current - i_dn[trim_used];
        end
        return current;
    endfunction

    function automatic real spread_end(real current);
        return current * tau_filter / c2_total;
    endfunction

    function automatic real vtune_after(real current, real dt);
        real spread_final, spread_now;
        spread_final = spread_end(current);
        spread_now   = spread_final + (spread - spread_final) * $exp(-dt / tau_filter);
        return (charge + current * dt + c1 * spread_now) / c_total;
    endfunction

    // integral of VTUNE over dt
    function automatic real phase_area(real current, real dt);
        real spread_final;
        spread_final = spread_end(current);
        return (charge * dt + current * dt * dt / 2.0
                + c1 * (spread_final * dt
                        + (spread - spread_final) * tau_filter * (1.0 - $exp(-dt / tau_filter))))
               / c_total;
    endfunction

    // divided phase gained over dt
    function automatic real phase_gain(real current, real dt, int n);
        real vco_cycles;
        vco_cycles = (f_band - kv * v_center) * dt + kv * phase_area(current, dt);
        return vco_cycles / n;
    endfunction

    task automatic advance(real t_to);
        real current, dt, spread_final;
        dt = t_to - t_state;
        if (dt > 0.0) begin
            current      = pump_current(up_on, dn_on);
            spread_final = spread_end(current);
            phase        = phase + phase_gain(current, dt, n_now);
            charge       = charge + current * dt;
            spread       = spread_final + (spread - spread_final) * $exp(-dt / tau_filter);
            t_state      = t_to;
        end
    endtask

    // Newton on the exact phase, which rises monotonically with time
    function automatic real fb_due();
        real current, target, dt, step, frequency;
        current = pump_current(up_on, dn_on);
        target  = edges + 1;
        dt      = 0.0;
        for (int iteration = 0; iteration < 60; iteration++) begin
            frequency = (f_band + kv * (vtune_after(current, dt) - v_center)) / n_now;
            if (frequency <= 0.0) $fatal(1, "guntra_loop: VCO frequency below zero");
            step = (target - phase - phase_gain(current, dt, n_now)) / frequency;
            dt   = dt + step;
            if (dt < 0.0) dt = 0.0;
            if ($abs(step) < 1e-18) return t_state + dt;
        end
        $fatal(1, "guntra_loop: FB edge time did not converge");
    endfunction

    // -------------------------------------------------------------------------
    // Parameter file: one "name value" pair a line
    // -------------------------------------------------------------------------
    task automatic read_parameters(string path);
        int    file, count, read, code;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "guntra_loop: parameter file %s not found", path);
        count = 0;
        while (!$feof(file)) begin
            read = $fscanf(file, "%s %f\n", name, value);
            if (read == 2) begin
                count++;
                // Icarus cannot case on a string
                if      (name == "q_pulse")     q_pulse     = value;
                else if (name == "i_leak")      i_leak      = value;
                else if (name == "t_reset")     t_reset     = value;
                else if (name == "r_filter")    r_filter    = value;
                else if (name == "c1")          c1          = value;
                else if (name == "c2")          c2          = value;
                else if (name == "c_port")      c_port      = value;
                else if (name == "kv")          kv          = value;
                else if (name == "f_band")      f_band      = value;
                else if (name == "v_center")    v_center    = value;
                else if (name == "f_ref")       f_ref       = value;
                else if (name == "t_align")     t_align     = value;
                else if (name == "vtune_start") vtune_start = value;
                else if (name == "sample_step") sample_step = value;
                else if ($sscanf(name, "i_up_%d", code) == 1 && code >= 0 && code < 16)
                    i_up[code] = value;
                else if ($sscanf(name, "i_dn_%d", code) == 1 && code >= 0 && code < 16)
                    i_dn[code] = value;
                else
                    $fatal(1, "guntra_loop: unknown parameter %s in %s", name, path);
            end else if (read != -1) begin
                $fatal(1, "guntra_loop: unreadable line %0d in %s", count + 1, path);
            end
        end
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Locked start
    // -------------------------------------------------------------------------
    // Zero net charge per cycle sets FB's offset from REF. One cycle of the
    // pulse pattern, repeated until the filter's spread repeats, gives the
    // ripple, and the charge is then set so that VTUNE averages the lock
    // voltage over the cycle.
    function automatic real lock_offset();
        real cycle_charge;
        cycle_charge = q_pulse + i_leak * t_ref;
        if (cycle_charge <= 0.0)
            return -cycle_charge / i_up[trim_used];
        return -cycle_charge / i_dn[trim_used];
    endfunction

    task automatic start_locked(real v_lock, real offset);
        real first, second, area, spread_cycle, injected;
        real times [4];
        bit  ups [3], dns [3];
        first    = (offset >= 0.0) ? 0.0 : offset;
        second   = (offset >= 0.0) ? offset : 0.0;
        injected = q_pulse - (i_up[trim_used] - i_dn[trim_used]) * t_reset;

        // segments from the first edge: one source, both, neither
        times[0] = first;
        times[1] = second;
        times[2] = second + t_reset;
        times[3] = first + t_ref;
        ups[0] = (offset >= 0.0);  dns[0] = (offset < 0.0);
        ups[1] = 1;                dns[1] = 1;
        ups[2] = 0;                dns[2] = 0;

        spread = 0.0;
        area   = 0.0;
        for (int cycle = 0; cycle < 200; cycle++) begin
            spread_cycle = spread;
            charge = 0.0;
            area   = 0.0;
            for (int segment = 0; segment < 3; segment++) begin
                real current, dt, spread_final;
                current      = pump_current(ups[segment], dns[segment]);
                dt           = times[segment + 1] - times[segment];
                spread_final = spread_end(current);
                area         = area + phase_area(current, dt);
                charge       = charge + current * dt;
                spread       = spread_final + (spread - spread_final) * $exp(-dt / tau_filter);
                if (segment == 1) begin
                    charge = charge + injected;
                    spread = spread + injected / c2_total;
                end
            end
            if ($abs(spread - spread_cycle) < 1e-15) break;
        end

        // the cycle before the first REF edge, VTUNE averaging v_lock
        charge  = (v_lock - area / t_ref) * c_total;
        t_state = t_align + first - t_ref;
        phase   = 0.0;
        edges   = 0;
        up_on   = ups[0];
        dn_on   = dns[0];
        advance(t_align + second - t_ref);
        up_on   = 1;
        dn_on   = 1;
        advance(t_align + second + t_reset - t_ref);
        charge  = charge + injected;
        spread  = spread + injected / c2_total;
        up_on   = 0;
        dn_on   = 0;
        advance(1e-9);

        // the next divided edge falls at t_align + offset
        phase = 1.0 - phase_gain(pump_current(0, 0), t_align + offset - t_state, n_now);
    endtask

    // -------------------------------------------------------------------------
    // Events
    // -------------------------------------------------------------------------
    task automatic end_reset();
        real injected;
        advance(t_reset_end);
        injected  = q_pulse - (i_up[trim_used] - i_dn[trim_used]) * t_reset;
        charge    = charge + injected;
        spread    = spread + injected / c2_total;
        up_on     = 0;
        dn_on     = 0;
        resetting = 0;
    endtask

    task automatic both_on(real t_now);
        resetting   = 1;
        t_reset_end = t_now + t_reset;
    endtask

    task automatic ref_edge(real t_now);
        advance(t_now);
        if (resetting) return;
        up_on = 1;
        if (dn_on) both_on(t_now);
    endtask

    task automatic fb_edge(real t_now);
        advance(t_now);
        edges++;
        fb_time = t_now;
        if (resetting) return;
        dn_on = 1;
        if (up_on) both_on(t_now);
    endtask

    function automatic real vtune_now(real t_now);
        return vtune_after(pump_current(up_on, dn_on), t_now - t_state);
    endfunction

    // -------------------------------------------------------------------------
    // Scheduler
    // -------------------------------------------------------------------------
    // Inputs must be settled by 1 ns, when the model starts.
    // REF edges are counted apart from the scheduler, so that an edge at the
    // instant of another event is never lost between two waits.
    string      path;
    real        v_lock, t_wake, t_now;
    int         ref_count = 0, ref_handled = 0;
    always @(posedge ref_clk) ref_count++;

    initial begin
        fb      = 0;
        fb_time = 0.0;
        vtune   = 0.0;
        atest   = 0.0;
        for (int code = 0; code < 16; code++) begin
            i_up[code] = 10e-6 * (25 + code) / 32;
            i_dn[code] = i_up[code];
        end
        if ($value$plusargs("guntra_params=%s", path)) read_parameters(path);
        #1;
        if ($isunknown(trim) || $isunknown(test))
            $fatal(1, "guntra_loop: TRIM or TEST unknown at 1 ns, when the model starts");

        trim_used  = trim;
        test_used  = test;
        c2_total   = c2 + c_port;
        c_total    = c1 + c2_total;
        tau_filter = r_filter * c1 * c2_total / c_total;
        t_ref      = 1.0 / f_ref;
        n_now      = modulus;
        edges      = 0;
        resetting  = 0;

        if (vtune_start < 0.0) begin
            v_lock = v_center + (n_now * f_ref - f_band) / kv;
            start_locked(v_lock, lock_offset());
        end else begin
            charge  = vtune_start * c_total;
            spread  = 0.0;
            phase   = 0.0;
            t_state = 1e-9;
            up_on   = 0;
            dn_on   = 0;
        end
        vtune = vtune_now(1e-9);

        forever begin
            t_now      = $realtime * 1e-9;
            trim_used  = trim;
            test_used  = test;
            t_next_fb  = fb_due();
            t_wake     = t_next_fb;
            if (resetting && t_reset_end < t_wake) t_wake = t_reset_end;
            if (sample_step > 0.0 && t_now + sample_step < t_wake) t_wake = t_now + sample_step;
            if (t_wake < t_now) t_wake = t_now;
            fork : wait_event
                #((t_wake - t_now) * 1e9);
                wait (ref_count != ref_handled);
                wait (trim !== trim_used || test !== test_used || modulus != n_now);
            join_any
            disable wait_event;

            t_now = $realtime * 1e-9;
            if (ref_count != ref_handled) begin
                ref_handled++;
                ref_edge(t_now);
            end else if (resetting && t_reset_end <= t_now + 1e-15 && t_reset_end <= t_next_fb) begin
                end_reset();
            end else if (t_next_fb <= t_now + 1e-15) begin
                fb_edge(t_next_fb);
                fb <= 1;
                fb <= #(0.5e9 / f_ref) 0;
            end else begin
                advance(t_now);
            end
            n_now = modulus;
            vtune = vtune_now(t_state);
            atest = test ? i_up[trim] * r_filter / 8.0 : 0.0;
        end
    end

endmodule
