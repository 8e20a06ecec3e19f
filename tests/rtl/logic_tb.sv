`timescale 1ns/1fs

module logic_tb;

    localparam real REF_HZ = 150e6;
    localparam real REF_PERIOD_NS = 1.0e3 / 150.0;
    localparam real COUNT_HZ = 27.0 * REF_HZ / 1024.0;
    localparam real LOCK_TIMEOUT_NS = 150e3;
    localparam real HOLD_NS = 30e3;

    // lock must fall within a window and a few cycles of a cycle slip
    localparam int SLIP_GRACE = 72;

    // Each trim decision takes 40 cycles: six search decisions and at least
    // one step decision before lock, and three votes for a step in lock.
    localparam int DECISION_CYCLES = 40;
    localparam int TRIM_LEAST_CYCLES = 7 * DECISION_CYCLES;
    localparam int TRACK_VOTES = 3;

    // A step in lock follows decisions up to three decisions old, so the duty
    // at the old code may have slewed a little since.
    localparam real STEP_TOLERANCE_PCT = 0.1;
    localparam real LOCK_DUTY_PCT = 1.0;

    // lock decision and acquisition limits of the sequence
    localparam int WINDOW_CYCLES = 64;
    localparam int WINDOWS_IN_ROW = 16;
    localparam int ACQUIRE_WINDOWS = 128;
    localparam int ACQUIRE_RESTARTS = 3;
    localparam logic [3:0] STATE_ACQUIRE = 4'd6;

    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        lock, cal_fail, pump_en, bleed_en, cal;
    logic [3:0]  band, p;
    logic [1:0]  sel;
    logic [5:0]  trim;
    logic        ref_clk, fdiv, lead, cmp, lean, pd;

    // With ANALOG_VIEW the bench runs around the analog top's behavioural
    // view, with its own reference. Otherwise the loop and duty models close
    // the loops and make the reference.
`ifdef ANALOG_VIEW
    logic   clk_out, clk_outb;
    supply1 vdd;
    supply0 vss;

    ref_source source (.ref_clk);

    achillea_analog analog (
        .vdd, .vss, .ref_in(ref_clk), .clk_out, .clk_outb, .pd, .fdiv, .lead, .cmp,
        .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]),
        .p0(p[0]), .p1(p[1]), .p2(p[2]), .p3(p[3]),
        .pump_en, .bleed_en, .cal, .sel0(sel[0]), .sel1(sel[1]),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .trim5(trim[5]),
        .lean
    );

`define LOOP analog
`define DUTY analog
`define REF source
`else
    loop_model loop (.band, .p, .pump_en, .bleed_en, .cal, .sel, .pd, .ref_clk, .fdiv, .lead);

    duty_model duty (.ref_clk, .trim, .lean, .cmp);

`define LOOP loop
`define DUTY duty
`define REF loop
`endif

    achillea_logic dut (
        .ref_in(ref_clk), .rst_n, .fdiv, .lead, .cmp,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .lock, .cal_fail, .band, .p, .pump_en, .bleed_en, .cal, .sel, .trim, .lean, .pd
    );

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("pass  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // monitors over the whole run
    int  fdiv_in_period = 0;
    int  slip_age = -1;
    bit  slip_in_lock = 1'b0;
    bit  trim_step_bad = 1'b0;
    bit  duty_off_in_lock = 1'b0;
    int  trim_last = 32;
    int  trim_age = 0;
    int  track_steps = 0;
    bit  lock_before_trim = 1'b0;
    bit  pump_in_cal = 1'b0;
    bit  unknown_output = 1'b0;
    int  lock_rises = 0;
    int  lock_falls = 0;
    real lock_rise_ns = 0.0;
    real lock_fall_ns = 0.0;
    real decision_ns = 0.0;
    int  decisions = 0;
    int  closings = 0;
    int  exact_run = 0;
    int  bad_windows = 0;
    bit  lead_in_window = 1'b0;
    bit  early_decision = 1'b0;
    int  false_ref_lost = 0;

    // a reference period with no divider edge or with two is a slip
    always @(posedge fdiv)
        fdiv_in_period++;

    always @(posedge ref_clk) begin
        if (!lock)
            slip_age = -1;
        else if (slip_age >= 0)
            slip_age++;
        else if (fdiv_in_period != 1)
            slip_age = 0;
        if (slip_age == SLIP_GRACE && !slip_in_lock) begin
            slip_in_lock = 1'b1;
            $display("      lock still high %0d cycles after a slip at %.0f ns", SLIP_GRACE, $realtime);
        end
        fdiv_in_period = 0;
    end

    // steps of the trim while lock is high, read mid-cycle
    always @(negedge ref_clk) begin
        if (int'(trim) != trim_last) begin
            if (lock) begin
                real old_pct;
                bit  up;
                track_steps++;
                old_pct = `DUTY.duty_at(trim_last);
                up = int'(trim) > trim_last;
                if ((up ? int'(trim) - trim_last : trim_last - int'(trim)) != 1
                    || trim_age + 1 < TRACK_VOTES * DECISION_CYCLES
                    || (up ? old_pct > band_low_pct() + STEP_TOLERANCE_PCT
                           : old_pct < band_high_pct() - STEP_TOLERANCE_PCT)) begin
                    if (!trim_step_bad)
                        $display("      trim step %0d to %0d in lock at %.2f us, %0d cycles after the last, duty %.3f%% before",
                                 trim_last, trim, $realtime / 1e3, trim_age + 1, old_pct);
                    trim_step_bad = 1'b1;
                end
            end
            trim_last = int'(trim);
            trim_age = 0;
        end else
            trim_age++;
        if (lock && (`DUTY.duty_pct() > 50.0 + LOCK_DUTY_PCT || `DUTY.duty_pct() < 50.0 - LOCK_DUTY_PCT)) begin
            if (!duty_off_in_lock)
                $display("      duty %.3f%% with lock high at %.2f us", `DUTY.duty_pct(), $realtime / 1e3);
            duty_off_in_lock = 1'b1;
        end
    end

    always @(posedge dut.lock_decided) begin
        decision_ns = $realtime;
        decisions++;
        if (exact_run < WINDOWS_IN_ROW) begin
            if (!early_decision)
                $display("      lock decided at %.2f us after %0d exact windows in a row", $realtime / 1e3, exact_run);
            early_decision = 1'b1;
        end
    end

    // the length of every acquisition that ends without a decision
    real closing_ns = 0.0;
    int  decisions_at_closing = 0;
    real timeout_windows[$];

    always @(posedge dut.loop_on) begin
        closings++;
        closing_ns = $realtime;
        decisions_at_closing = decisions;
    end

    always @(negedge dut.loop_on)
        if (decisions == decisions_at_closing)
            timeout_windows.push_back(($realtime - closing_ns) / (WINDOW_CYCLES * REF_PERIOD_NS));

    always @(posedge dut.ref_lost)
        if (`REF.stop_from_ns < 0.0 || $realtime < `REF.stop_from_ns) begin
            if (false_ref_lost == 0)
                $display("      watchdog flags a running reference at %.2f us, lag %.2f ns", $realtime / 1e3,
                         `LOOP.lag_ns);
            false_ref_lost++;
        end

    // The windows that the detector is given, read mid-cycle: a window is
    // exact with a count of 64 and no lead event in it.
    always @(negedge ref_clk)
        if (!dut.loop_on) begin
            exact_run = 0;
            lead_in_window = 1'b0;
        end else if (dut.meter_done) begin
            if (dut.meter_count == 12'(WINDOW_CYCLES) && !lead_in_window && !dut.lead_q)
                exact_run++;
            else begin
                exact_run = 0;
                bad_windows++;
            end
            lead_in_window = 1'b0;
        end else if (dut.lead_q) begin
            exact_run = 0;
            lead_in_window = 1'b1;
        end

    always @(posedge lock) begin
        lock_rises++;
        lock_rise_ns = $realtime;
        if (!dut.trim_done || $realtime - decision_ns < TRIM_LEAST_CYCLES * REF_PERIOD_NS)
            lock_before_trim = 1'b1;
    end

    always @(negedge lock) begin
        lock_falls++;
        lock_fall_ns = $realtime;
    end

    // sampled mid-cycle, away from the edges where both change
    always @(negedge ref_clk)
        if (rst_n && cal && (pump_en || bleed_en))
            pump_in_cal = 1'b1;

    always @(posedge ref_clk)
        // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction is used
        if (rst_n && (^{reg_rdata, lock, cal_fail, band, p, pump_en, bleed_en, cal, sel, trim, pd}) === 1'bx) begin
            if (!unknown_output)
                $display("      unknown output at %.1f ns: %h %b %b %h %h %b %b %b %b %h", $realtime,
                         reg_rdata, lock, cal_fail, band, p, pump_en, bleed_en, cal, sel, trim);
            unknown_output = 1'b1;
        end

    // the view's own corner, tt, which the loop model does not hold
    bit view_tt = 1'b0;

    // corner of the oscillator curves and the bias levels (bias bench, schematic)
    task automatic set_corner(input bit fast);
`ifdef ANALOG_VIEW
        analog.set_corner(view_tt ? analog.TT : fast ? analog.FAST : analog.SLOW);
`else
        loop.fast = fast;
        if (fast) begin
            loop.vlo = 0.317;
            loop.vmid = 0.645;
            loop.vhi = 0.946;
            loop.preset_tau = 0.26e-6;
        end else begin
            loop.vlo = 0.287;
            loop.vmid = 0.545;
            loop.vhi = 0.856;
            loop.preset_tau = 0.66e-6;
        end
`endif
    endtask

    // the detector's deadband around 50%, and the oscillator's cycles so far
`ifdef ANALOG_VIEW
    function automatic real band_low_pct();
        return 50.0 - analog.deadband_below_pct;
    endfunction

    function automatic real band_high_pct();
        return 50.0 + analog.deadband_above_pct;
    endfunction

    function automatic real oscillator_cycles();
        return analog.cycles_now();
    endfunction
`else
    function automatic real band_low_pct();
        return 50.0 - duty.DEADBAND_PCT;
    endfunction

    function automatic real band_high_pct();
        return 50.0 + duty.DEADBAND_PCT;
    endfunction

    function automatic real oscillator_cycles();
        return loop.vco_cycles;
    endfunction
`endif

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic write_word(input real ratio);
        int units;
        units = int'(ratio * 32768.0 + 0.5);
        write_register(4'h0, 16'(units >> 15));
        write_register(4'h1, 16'(units & 32767));
    endtask

    function automatic real word_ratio();
        return real'(dut.integer_part) + real'(dut.fraction) / 32768.0;
    endfunction

    // The view keeps its own duty at the corner, so the offset applies to the
    // duty model alone.
    task automatic power_up(input bit fast, input real duty_offset);
        set_corner(fast);
`ifndef ANALOG_VIEW
        duty.offset_pct = duty_offset;
        duty.target_pct = duty_offset;
        duty.slew_pct_per_us = 0.0;
`endif
        rst_n = 1'b0;
        #50;
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
    endtask

    task automatic wait_lock(input real timeout_ns, output bit locked);
        real deadline;
        deadline = $realtime + timeout_ns;
        while (!lock && $realtime < deadline)
            #10;
        locked = lock;
    endtask

    task automatic wait_ns(input real span_ns);
        #(span_ns);
    endtask

    task automatic wait_state(input logic [3:0] code, input real timeout_ns, output bit reached);
        real deadline;
        deadline = $realtime + timeout_ns;
        while (dut.state_code != code && $realtime < deadline)
            @(posedge ref_clk);
        reached = dut.state_code == code;
    endtask

    task automatic wait_decision(input int decisions_before, input real timeout_ns, output bit decided);
        real deadline;
        deadline = $realtime + timeout_ns;
        while (decisions == decisions_before && $realtime < deadline)
            #10;
        decided = decisions > decisions_before;
    endtask

    function automatic int nearest_band(input real target_hz);
        int best;
        real distance, best_distance;
        best = 0;
        best_distance = 1e30;
        for (int code = 0; code < 16; code++) begin
            distance = `LOOP.curve_hz(4'(code), `LOOP.vmid) - target_hz;
            if (distance < 0.0)
                distance = -distance;
            if (distance < best_distance) begin
                best = code;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    function automatic real distance_hz(input int code, input real target_hz);
        real distance;
        distance = `LOOP.curve_hz(4'(code), `LOOP.vmid) - target_hz;
        return distance < 0.0 ? -distance : distance;
    endfunction

    // The search resolves one count, so a band within two counts of the best
    // at vmid is as good.
    task automatic check_band(input real target_hz, input string label);
        int best;
        best = nearest_band(target_hz);
        $display("      %s: band %0d chosen, nearest at vmid %0d (%.1f and %.1f MHz off)", label,
                 band, best, distance_hz(band, target_hz) / 1e6, distance_hz(best, target_hz) / 1e6);
        check(distance_hz(band, target_hz) <= distance_hz(best, target_hz) + 2.0 * COUNT_HZ,
              {label, ": band search keeps the band nearest the target at vmid"});
    endtask

    // After lock the VCO must average N f_ref and lock must hold.
    task automatic check_locked_run(input string label);
        real target_hz, cycles_start, start_ns, mean_hz;
        int  falls_before;
        target_hz = word_ratio() * REF_HZ;
        falls_before = lock_falls;
        $display("      %s: decision at %.2f us, lock at %.2f us, control %.3f V, band %0d, trim %0d, duty %.2f%%",
                 label, decision_ns / 1e3, lock_rise_ns / 1e3, `LOOP.vc1, band, trim, `DUTY.duty_pct());
        check(`LOOP.vc1 >= 0.3 && `LOOP.vc1 <= 0.9, {label, ": control voltage at lock within 0.3 to 0.9 V"});
        check(`DUTY.duty_pct() >= 49.0 && `DUTY.duty_pct() <= 51.0, {label, ": duty after trim within 50 +- 1%"});
        @(posedge ref_clk);
        cycles_start = oscillator_cycles();
        start_ns = $realtime;
        repeat (4096) @(posedge ref_clk);
        mean_hz = (oscillator_cycles() - cycles_start) / (($realtime - start_ns) * 1e-9);
        $display("      %s: mean VCO %.4f GHz, %.1f kHz from N f_ref", label, mean_hz / 1e9, (mean_hz - target_hz) / 1e3);
        check(mean_hz > target_hz - 0.5e6 && mean_hz < target_hz + 0.5e6,
              {label, ": VCO mean over 4096 cycles within 0.5 MHz of N f_ref"});
        wait_ns(HOLD_NS - 4096 * REF_PERIOD_NS);
        check(lock && lock_falls == falls_before, {label, ": lock holds 30 us with the modulator running"});
    endtask

    task automatic cold_start(input bit fast, input real ratio, input real duty_offset, input string label);
        bit locked;
        power_up(fast, duty_offset);
        write_word(ratio);
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, {label, ": lock rises from a cold start"});
        check(!cal_fail, {label, ": cal_fail stays low"});
        if (locked) begin
            check_band(ratio * REF_HZ, label);
            check(`LOOP.vc1 >= 0.45 && `LOOP.vc1 <= 0.75, {label, ": control voltage at lock within 0.6 +- 0.15 V"});
            check_locked_run(label);
        end
    endtask

    // the end of every case
    task automatic check_monitors();
        check(!slip_in_lock, "lock falls within a window of a cycle slip");
        check(!early_decision, "lock decided only after 16 exact windows in a row");
        check(false_ref_lost == 0, "the watchdog stays quiet while the reference runs");
        check(!lock_before_trim, "lock rises only after the trim settles inside the band");
        check(!trim_step_bad,
              "in lock the trim steps one code at a time, three decisions apart, only with the duty outside the band");
        check(!duty_off_in_lock, "duty within 50 +- 1% whenever lock is high");
        check(!pump_in_cal, "pump and bleed off while the filter is preset");
        check(!unknown_output, "no unknown output after reset");
    endtask

    task automatic case_word_change();
        bit locked;
        int old_band;
        cold_start(1'b1, 26.33, 2.2, "word change, first word");
        old_band = band;
        write_word(27.67);
        repeat (3) @(posedge ref_clk);
        check(!lock && cal, "word change: lock low and calibration restarted within 3 cycles of the write");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "word change: lock rises again at the new word");
        if (locked) begin
            check(band != old_band, "word change: a new band is chosen");
            check_band(27.67 * REF_HZ, "word change");
            check_locked_run("word change");
        end
    endtask

`ifndef ANALOG_VIEW
    task automatic case_relock();
        bit locked;
        cold_start(1'b0, 27.0 + 700.0 / 32768.0, -3.3, "relock, first lock");

        // divider edge moved 2.5 ns early: a lead event
        `LOOP.jump_ns = 2.5;
        repeat (6) @(posedge ref_clk);
        check(!lock, "relock: a lead event clears lock within 6 cycles");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "relock: lock rises again after the lead event");
        if (locked)
            check_locked_run("relock after lead");

        // one divider edge swallowed: a window of 63
        `LOOP.swallow = 1'b1;
        repeat (140) @(posedge ref_clk);
        check(!lock, "relock: a swallowed edge clears lock within two windows");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "relock: lock rises again after the swallowed edge");
        if (locked)
            check_locked_run("relock after swallow");
    endtask
`endif

    task automatic case_missing_ref();
        bit locked, cal_seen;
        real stop_ns;
        cold_start(1'b1, 27.0 + 700.0 / 32768.0, 6.0, "missing reference, first lock");
        stop_ns = $realtime + 1.0;
        `REF.stop_from_ns = stop_ns;
        `REF.stop_to_ns = stop_ns + 500.0;
        #101;
        $display("      missing reference: lock fell %.1f ns after the last edge", lock_fall_ns - `REF.last_ref_rise);
        check(!lock, "missing reference: lock low within 100 ns");
        check(!pump_en && !bleed_en, "missing reference: pump and bleed off within 100 ns");
        #390;
        check(!lock && !pump_en && !bleed_en, "missing reference: lock, pump and bleed stay off while it is missing");
        cal_seen = 1'b0;
        repeat (20) begin
            @(posedge ref_clk);
            cal_seen |= cal;
        end
        check(cal_seen, "missing reference: calibration restarts when it returns");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "missing reference: lock rises again");
        if (locked)
            check_locked_run("missing reference, relock");
    endtask

    task automatic case_cal_fail(input bit fast, input real ratio, input string label);
        bit locked;
        bit pump_seen;
        real deadline;
        power_up(fast, 0.0);
        write_word(ratio);
        pump_seen = 1'b0;
        deadline = $realtime + LOCK_TIMEOUT_NS;
        while (!cal_fail && $realtime < deadline) begin
            #10;
            pump_seen |= pump_en || bleed_en;
        end
        check(cal_fail, {label, ": cal_fail rises"});
        deadline = $realtime + 50e3;
        while ($realtime < deadline) begin
            #10;
            pump_seen |= pump_en || bleed_en;
        end
        check(cal_fail, {label, ": cal_fail holds"});
        check(lock_rises == 0, {label, ": lock never rises"});
        check(!pump_seen, {label, ": pump and bleed stay off"});

        // a reachable word leaves the hold
        write_word(27.0 + 700.0 / 32768.0);
        repeat (3) @(posedge ref_clk);
        check(!cal_fail, {label, ": a word write clears cal_fail"});
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, {label, ": lock rises at a reachable word"});
    endtask

`ifndef ANALOG_VIEW
    // The oscillator drifts down over 20 us, as with temperature, until its
    // band at the pump's rail falls 20 MHz short of the target. The drift is
    // slow enough for the loop to track it until the rail.
    task automatic case_railed();
        bit locked;
        int old_band;
        real target_hz, final_shift;
        cold_start(1'b0, 26.33, 1.5, "railed loop, first lock");
        old_band = band;
        target_hz = word_ratio() * REF_HZ;
        final_shift = target_hz - 20e6 - `LOOP.curve_hz(band, `LOOP.RAIL_HIGH);
        $display("      railed loop: oscillator drifts by %.1f MHz", final_shift / 1e6);
        for (int step = 1; step <= 200; step++) begin
            `LOOP.shift_hz = final_shift * step / 200.0;
            #100;
        end
        wait_ns(10e3);
        $display("      railed loop: lock fell at %.2f us, control %.3f V", lock_fall_ns / 1e3, `LOOP.vc1);
        check(!lock && lock_falls > 0 && lock_rises == 1,
              "railed loop: lock falls once the band is railed short of the target");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked && band > old_band, "railed loop: lock rises again in a higher band");
        if (locked)
            check_locked_run("railed loop, relock");
    endtask
`endif

    // band from the register, as in bring-up and the transistor loop bench
    task automatic case_override();
        bit locked;
        int best;
        real ratio, start_ns;
        ratio = 27.0 + 700.0 / 32768.0;
        power_up(1'b0, -2.0);
        best = nearest_band(ratio * REF_HZ);
        start_ns = $realtime;
        write_register(4'h2, 16'h10 | 16'(best));
        wait_lock(40e3, locked);
        check(locked, "band override: lock within 40 us, with no search");
        check(band == best, "band override: the register band is kept");
        if (locked)
            check_locked_run("band override");

        // three bands low the loop rails and lock must not rise
        write_register(4'h2, 16'h10 | 16'(best - 3));
        repeat (3) @(posedge ref_clk);
        wait_lock(60e3, locked);
        check(!locked && pump_en, "band override: a band that cannot reach leaves the loop running and lock low");
        check(`LOOP.vc1 >= `LOOP.RAIL_HIGH - 0.01, "band override: the control voltage is at the rail");

        write_register(4'h2, 16'h0);
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "band override: lock rises after the override is cleared");
    endtask

`ifndef ANALOG_VIEW
    // lock with the band from the register, which saves the search
    task automatic override_lock(input bit fast, input real duty_offset, output bit locked);
        int best;
        power_up(fast, duty_offset);
        best = nearest_band(word_ratio() * REF_HZ);
        write_register(4'h2, 16'h10 | 16'(best));
        wait_lock(40e3, locked);
    endtask

    task automatic slew_duty(input real target_pct, input real pct_per_us);
        `DUTY.target_pct = target_pct;
        `DUTY.slew_pct_per_us = pct_per_us;
        while (`DUTY.offset_pct != target_pct)
            @(posedge ref_clk);
    endtask

    // A duty beyond the corrector's reach saturates the trim at an end code.
    // The status bit rises and lock stays low with the loop closed.
    task automatic case_trim_saturates(input bit fast, input real duty_offset, input int end_code,
                                       input string label);
        bit decided, pump_off_seen;
        real deadline;
        logic [15:0] data;
        power_up(fast, duty_offset);
        write_register(4'h2, 16'h10 | 16'(nearest_band(word_ratio() * REF_HZ)));
        wait_decision(0, 40e3, decided);
        check(decided, {label, ": lock is decided"});
        wait_ns(50 * DECISION_CYCLES * REF_PERIOD_NS);
        read_register(4'h4, data);
        $display("      %s: trim %0d, duty %.2f%%, status %h", label, trim, `DUTY.duty_pct(), data);
        check(trim == end_code, {label, ": trim saturates at its end code"});
        check(data[14] && !data[3], {label, ": status shows a saturated trim and no trim done"});
        pump_off_seen = 1'b0;
        deadline = $realtime + HOLD_NS;
        while ($realtime < deadline) begin
            #10;
            pump_off_seen |= !pump_en;
        end
        check(lock_rises == 0 && !lock, {label, ": lock stays low for 30 us"});
        check(!pump_off_seen && closings == 1 && dut.lock_decided, {label, ": the loop stays closed and decided"});
    endtask

    // After lock the duty drifts up by six codes and then down by twelve, as
    // the die warms and cools. The code must follow with lock high.
    task automatic case_trim_drift();
        bit locked;
        int falls_before, code_before;
        logic [15:0] data;
        override_lock(1'b0, 2.0, locked);
        check(locked, "trim drift: lock rises");
        if (!locked)
            return;
        wait_ns(10e3);
        falls_before = lock_falls;
        code_before = trim;
        $display("      trim drift: locked at code %0d, duty %.2f%%", trim, `DUTY.duty_pct());

        slew_duty(2.0 + 6 * `DUTY.STEP_PCT, 0.05);
        wait_ns(10e3);
        $display("      trim drift: duty up by six codes, code %0d, duty %.2f%%, %0d steps in lock", trim,
                 `DUTY.duty_pct(), track_steps);
        check(code_before - trim >= 5 && code_before - trim <= 7, "trim drift: the code follows six codes down");
        check(`DUTY.duty_pct() > 50.0 - `DUTY.DEADBAND_PCT && `DUTY.duty_pct() <= 50.0 + `DUTY.DEADBAND_PCT,
              "trim drift: the duty is back inside the band");
        code_before = trim;

        slew_duty(2.0 - 6 * `DUTY.STEP_PCT, 0.05);
        wait_ns(10e3);
        $display("      trim drift: duty down by twelve codes, code %0d, duty %.2f%%, %0d steps in lock", trim,
                 `DUTY.duty_pct(), track_steps);
        check(trim - code_before >= 11 && trim - code_before <= 13, "trim drift: the code follows twelve codes up");
        check(`DUTY.duty_pct() > 50.0 - `DUTY.DEADBAND_PCT && `DUTY.duty_pct() <= 50.0 + `DUTY.DEADBAND_PCT,
              "trim drift: the duty is back inside the band");
        read_register(4'h4, data);
        check(lock && lock_falls == falls_before && !data[14], "trim drift: lock stays high and no saturation");
    endtask

    // A duty at the balance between two codes (24 at 49.795% and 25 at
    // 50.205%), where a comparator with one threshold would always ask to move.
    task automatic case_trim_constant();
        bit locked;
        int steps_before, falls_before;
        real deadline;
        override_lock(1'b0, 3.075, locked);
        check(locked, "constant duty: lock rises");
        if (!locked)
            return;
        $display("      constant duty: locked at code %0d, duty %.3f%%", trim, `DUTY.duty_pct());
        check(trim == 24 || trim == 25, "constant duty: the trim ends on one of the two balance codes");
        steps_before = track_steps;
        falls_before = lock_falls;
        deadline = $realtime + 200e3;
        while ($realtime < deadline && trim == trim_last)
            #100;
        check(track_steps == steps_before && trim_age >= 29000,
              "constant duty: the code never moves over 200 us in lock");
        check(lock && lock_falls == falls_before, "constant duty: lock stays high");
    endtask

    // The duty drifts beyond the reach at the top end in lock and back again.
    task automatic case_trim_recover();
        bit locked;
        int falls_before;
        logic [15:0] data;
        real start_pct;
        start_pct = -10.0;
        override_lock(1'b0, start_pct, locked);
        check(locked, "trim recovery: lock rises");
        if (!locked)
            return;
        $display("      trim recovery: locked at code %0d, duty %.2f%%", trim, `DUTY.duty_pct());
        falls_before = lock_falls;

        slew_duty(-14.5, 0.05);
        wait_ns(10e3);
        read_register(4'h4, data);
        $display("      trim recovery: beyond the reach, code %0d, duty %.2f%%, lock fell at %.2f us", trim,
                 `DUTY.duty_pct(), lock_fall_ns / 1e3);
        check(trim == 63 && data[14] && !lock && lock_falls == falls_before + 1,
              "trim recovery: the code saturates at 63, the status bit rises and lock falls");
        check(closings == 1 && dut.lock_decided && pump_en,
              "trim recovery: the loop stays closed while the trim is saturated");

        slew_duty(start_pct, 0.05);
        wait_ns(10e3);
        read_register(4'h4, data);
        $display("      trim recovery: back inside, code %0d, duty %.2f%%, lock rose at %.2f us", trim,
                 `DUTY.duty_pct(), lock_rise_ns / 1e3);
        check(!data[14] && lock && lock_rises == 2, "trim recovery: the status bit clears and lock rises again");
        check(trim < 63 && `DUTY.duty_pct() > 50.0 - `DUTY.DEADBAND_PCT && `DUTY.duty_pct() <= 50.0 + `DUTY.DEADBAND_PCT,
              "trim recovery: the code follows the duty back inside the band");
        check(closings == 1, "trim recovery: no restart of the sequence");
    endtask

    // A swallowed edge or a phase jump about ten windows into the count must
    // start it again: the decision comes 16 exact windows after the fault.
    task automatic spoil_lock_count(input bit swallow, input string label);
        bit reached, decided;
        int run_before, bad_before, decisions_before;
        real fault_ns;
        wait_state(STATE_ACQUIRE, LOCK_TIMEOUT_NS, reached);
        check(reached, {label, ": the loop closes"});
        while (exact_run < 10 && dut.state_code == STATE_ACQUIRE)
            @(negedge ref_clk);
        run_before = exact_run;
        bad_before = bad_windows;
        decisions_before = decisions;
        if (swallow)
            `LOOP.swallow = 1'b1;
        else
            `LOOP.jump_ns = 2.5;
        fault_ns = $realtime;
        wait_decision(decisions_before, ACQUIRE_WINDOWS * WINDOW_CYCLES * REF_PERIOD_NS, decided);
        $display("      %s: fault after %0d exact windows, %0d bad windows, decision %.2f windows after the fault",
                 label, run_before, bad_windows - bad_before,
                 (decision_ns - fault_ns) / (WINDOW_CYCLES * REF_PERIOD_NS));
        check(run_before >= 8 && run_before < WINDOWS_IN_ROW, {label, ": the fault lands about ten windows into the count"});
        check(bad_windows > bad_before, {label, ": the fault spoils a window"});
        check(decided, {label, ": lock is decided after the fault"});
        check(decided && decision_ns - fault_ns >= WINDOWS_IN_ROW * WINDOW_CYCLES * REF_PERIOD_NS,
              {label, ": the decision comes at least 16 windows after the fault"});
    endtask

    task automatic case_lock_count();
        bit locked;
        power_up(1'b0, -1.0);
        spoil_lock_count(1'b1, "lock count, swallowed edge");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "lock count: lock rises after the swallowed edge");
        write_word(26.33);
        spoil_lock_count(1'b0, "lock count, phase jump");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "lock count: lock rises after the phase jump");
        if (locked)
            check_locked_run("lock count");
    endtask
`endif

    // In lock, a write of the fraction alone and of the integer alone each
    // restart calibration, and writes elsewhere leave lock alone.
    task automatic relock_after_write(input logic [3:0] address, input logic [15:0] value, input real ratio,
                                      input string article, input string word);
        bit locked;
        write_register(address, value);
        repeat (3) @(posedge ref_clk);
        check(!lock && cal, $sformatf("word writes: %s write clears lock and restarts within 3 cycles", article));
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked && word_ratio() == ratio, $sformatf("word writes: lock rises again at %.1f", ratio));
        if (locked) begin
            check_band(ratio * REF_HZ, {"word writes, ", word});
            check_locked_run({"word writes, ", word});
        end
    endtask

    task automatic case_word_writes();
        int falls_before;
        logic [15:0] data;
        cold_start(1'b0, 27.0 + 700.0 / 32768.0, 3.0, "word writes, first lock");

        relock_after_write(4'h1, 16'd16384, 27.5, "a fraction", "fraction");
        relock_after_write(4'h0, 16'd26, 26.5, "an integer", "integer");

        // the control register with its own value, then read-only and unused addresses
        falls_before = lock_falls;
        write_register(4'h3, 16'h3);
        write_register(4'h4, 16'hffff);
        write_register(4'h5, 16'h0);
        write_register(4'h9, 16'hffff);
        repeat (1024) @(posedge ref_clk);
        check(lock && !cal && lock_falls == falls_before && dut.state_code == 4'd8,
              "word writes: writes to other registers leave lock and the sequence alone");
        read_register(4'h3, data);
        check(data == 16'h3, "word writes: the control register reads back");
    endtask

`ifndef ANALOG_VIEW
    // The oscillator drifts down in the first 2 us of the acquisition, until
    // its band at the pump's rail is 40 MHz short. The sequence must give up
    // after the window limit, search again and lock in a higher band.
    task automatic case_acquire_drift();
        bit reached, locked;
        int first_band, decisions_before;
        real target_hz, final_shift, close_ns, restart_ns, windows;
        logic [15:0] data;
        power_up(1'b0, 1.5);
        write_word(26.33);
        target_hz = word_ratio() * REF_HZ;
        wait_state(STATE_ACQUIRE, LOCK_TIMEOUT_NS, reached);
        check(reached, "acquisition drift: the loop closes");
        close_ns = $realtime;
        first_band = band;
        decisions_before = decisions;
        final_shift = target_hz - 40e6 - `LOOP.curve_hz(band, `LOOP.RAIL_HIGH);
        $display("      acquisition drift: band %0d, oscillator drifts by %.1f MHz", first_band, final_shift / 1e6);
        for (int step = 1; step <= 20; step++) begin
            `LOOP.shift_hz = final_shift * step / 20.0;
            #100;
        end
        while (!cal && $realtime < close_ns + 2.0 * ACQUIRE_WINDOWS * WINDOW_CYCLES * REF_PERIOD_NS)
            @(posedge ref_clk);
        restart_ns = $realtime;
        windows = (restart_ns - close_ns) / (WINDOW_CYCLES * REF_PERIOD_NS);
        $display("      acquisition drift: search restarted %.2f windows after the loop closed, control %.3f V",
                 windows, `LOOP.vc1);
        check(decisions == decisions_before, "acquisition drift: no lock decision in the drifted band");
        check(cal && windows >= ACQUIRE_WINDOWS - 0.1 && windows <= ACQUIRE_WINDOWS + 0.5,
              "acquisition drift: the search restarts after 128 windows without a decision");
        read_register(4'h4, data);
        check(data[13:12] == 2'd1 && !cal_fail, "acquisition drift: status counts one restart and cal_fail stays low");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked && band > first_band, "acquisition drift: lock rises in a higher band");
        if (locked) begin
            check_band(target_hz, "acquisition drift");
            read_register(4'h4, data);
            check(data[13:12] == 2'd0, "acquisition drift: the decision clears the restart count");
            check_locked_run("acquisition drift");
        end
    endtask

    // The oscillator runs 120 MHz low whenever the pump is on, as with a
    // count that misreads the band, so no band the search picks can lock.
    // After three restarts cal_fail must rise and hold.
    bit pull_on = 1'b0;

    always @(pump_en)
        if (pull_on)
            `LOOP.shift_hz = pump_en ? -120e6 : 0.0;

    // Every time-out must end its acquisition after exactly 128 windows, not
    // merely before a deadline.
    task automatic check_timeouts(input int first, input string label);
        bit exact;
        exact = timeout_windows.size() - first == ACQUIRE_RESTARTS + 1;
        for (int index = first; index < timeout_windows.size(); index++) begin
            $display("      %s: time-out %0d after %.2f windows", label, index - first + 1, timeout_windows[index]);
            exact &= timeout_windows[index] >= ACQUIRE_WINDOWS - 0.1 && timeout_windows[index] <= ACQUIRE_WINDOWS + 0.5;
        end
        check(exact, {label, ": four time-outs of 128 windows each"});
    endtask

    // runs acquisitions that never lock until cal_fail rises
    task automatic fail_acquisitions(input string label);
        int closings_before, first;
        real deadline;
        logic [15:0] data;
        closings_before = closings;
        first = timeout_windows.size();
        deadline = $realtime + (ACQUIRE_RESTARTS + 2) * 140e3;
        while (!cal_fail && $realtime < deadline)
            #10;
        $display("      %s: cal_fail at %.1f us after %0d closings", label, $realtime / 1e3, closings - closings_before);
        check(cal_fail, {label, ": cal_fail rises"});
        check(closings - closings_before == ACQUIRE_RESTARTS + 1, {label, ": three restarts before cal_fail"});
        check_timeouts(first, label);
        read_register(4'h4, data);
        check(data[13:12] == 2'(ACQUIRE_RESTARTS), {label, ": status counts three restarts"});
    endtask

    task automatic case_acquire_fail();
        bit locked, pump_seen;
        real deadline;
        power_up(1'b0, 0.0);
        pull_on = 1'b1;
        fail_acquisitions("acquisition failure");
        pump_seen = 1'b0;
        repeat (2) @(posedge ref_clk);
        deadline = $realtime + 50e3;
        while ($realtime < deadline) begin
            #10;
            pump_seen |= pump_en || bleed_en || !cal;
        end
        check(cal_fail && !pump_seen && closings == ACQUIRE_RESTARTS + 1,
              "acquisition failure: cal_fail holds with the pump off and the filter preset");
        check(lock_rises == 0 && decisions == 0, "acquisition failure: lock never rises");

        pull_on = 1'b0;
        `LOOP.shift_hz = 0.0;
        write_register(4'h1, 16'd700);
        repeat (3) @(posedge ref_clk);
        check(!cal_fail, "acquisition failure: a word write clears cal_fail");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "acquisition failure: lock rises once the oscillator holds");
    endtask

    // A word write after a failed acquisition must clear the count of
    // time-outs, so cal_fail again needs four of them.
    task automatic case_restart_count();
        logic [15:0] data;
        power_up(1'b0, 0.0);
        pull_on = 1'b1;
        fail_acquisitions("restart count, first failure");
        write_register(4'h1, 16'd700);
        repeat (3) @(posedge ref_clk);
        read_register(4'h4, data);
        $display("      restart count: status %h after the word write", data);
        check(!cal_fail && data[13:12] == 2'd0, "restart count: a word write clears cal_fail and the restart count");
        fail_acquisitions("restart count, second failure");
        check(lock_rises == 0 && decisions == 0, "restart count: lock never rises");
    endtask

    // A loop railed 30 MHz short slips a cycle every 0.9 us, and at each slip
    // the modulator moves the divider edge back and forth across the
    // reference edge. The override keeps it railed for 300 us, and the
    // watchdog must not take it for a missing reference.
    task automatic case_watchdog_railed();
        bit locked, pump_off_seen;
        int best;
        real ratio, deadline;
        ratio = 26.33;
        power_up(1'b0, 0.0);
        write_word(ratio);
        best = nearest_band(ratio * REF_HZ);
        `LOOP.shift_hz = ratio * REF_HZ - 30e6 - `LOOP.curve_hz(4'(best), `LOOP.RAIL_HIGH);
        write_register(4'h2, 16'h10 | 16'(best));
        wait_state(STATE_ACQUIRE, 20e3, locked);
        pump_off_seen = 1'b0;
        deadline = $realtime + 300e3;
        repeat (2) @(posedge ref_clk);
        while ($realtime < deadline) begin
            #10;
            pump_off_seen |= !pump_en;
        end
        $display("      railed override: control %.3f V, %0d closings, watchdog flags %0d", `LOOP.vc1, closings,
                 false_ref_lost);
        check(!pump_off_seen && lock_rises == 0 && closings == 1,
              "railed override: the loop stays closed with lock low for 300 us");
        `LOOP.shift_hz = 0.0;
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "railed override: lock rises once the oscillator returns");
    endtask
`endif

    // Targets two counts beyond and two counts inside one end of the reach:
    // band 0 at vlo or band 15 at vhi.
    task automatic case_range_end(input bit fast, input bit high_end, input string label);
        bit locked, pump_seen;
        real reach_hz, beyond_hz, inside_hz, deadline;
        power_up(fast, 0.0);
        reach_hz = high_end ? `LOOP.curve_hz(4'd15, `LOOP.vhi) : `LOOP.curve_hz(4'd0, `LOOP.vlo);
        beyond_hz = reach_hz + (high_end ? 2.0 : -2.0) * COUNT_HZ;
        inside_hz = reach_hz - (high_end ? 2.0 : -2.0) * COUNT_HZ;
        $display("      %s: reach %.4f GHz, beyond %.4f, inside %.4f", label, reach_hz / 1e9, beyond_hz / 1e9,
                 inside_hz / 1e9);

        write_word(beyond_hz / REF_HZ);
        pump_seen = 1'b0;
        deadline = $realtime + LOCK_TIMEOUT_NS;
        while (!cal_fail && !lock && $realtime < deadline) begin
            #10;
            pump_seen |= pump_en || bleed_en;
        end
        check(cal_fail && lock_rises == 0 && !pump_seen,
              {label, ": two counts beyond the reach, cal_fail rises with the pump off"});

        write_word(inside_hz / REF_HZ);
        repeat (3) @(posedge ref_clk);
        check(!cal_fail, {label, ": a word write clears cal_fail"});
        deadline = $realtime + LOCK_TIMEOUT_NS;
        while (!cal_fail && !lock && $realtime < deadline)
            #10;
        $display("      %s: inside, band %0d, control %.3f V, cal_fail %b, lock %b", label, band, `LOOP.vc1,
                 cal_fail, lock);
        check(!cal_fail && lock, {label, ": two counts inside the reach, lock with cal_fail low"});
    endtask

    task automatic case_registers();
        logic [15:0] data;
        power_up(1'b0, 0.0);
        read_register(4'h0, data);
        check(data == 16'd27, "registers: integer part resets to 27");
        read_register(4'h1, data);
        check(data == 16'd700, "registers: fraction resets to 700");
        read_register(4'h3, data);
        check(data == 16'h3, "registers: pump and bleed allowed after reset");
        write_register(4'h3, 16'h0);
        read_register(4'h3, data);
        check(data == 16'h0, "registers: control reads back");
        write_register(4'h1, 16'h7fff);
        read_register(4'h1, data);
        check(data == 16'h7fff, "registers: fraction reads back");
        read_register(4'h4, data);
        check(data[0] == lock && data[1] == cal_fail && data[11:8] == band, "registers: status follows the outputs");
        read_register(4'h5, data);
        check(data == 16'(trim), "registers: trim code reads back");
        read_register(4'h9, data);
        check(data == 16'h0, "registers: an unused address reads 0");
    endtask

    // Power-down in lock for 100 us, longer than an acquisition's time-out,
    // with a new word written while down. While down, lock, cal_fail, pump
    // and bleed must be low, the other controls at their reset values, the
    // divider stopped and, around the view, clk_out low and clk_outb high.
    // Clearing the bit runs a new band search and locks at the new word, with
    // no time-out or cal_fail counted.
    int fdiv_edges = 0;
    int clock_edges = 0;

    always @(posedge fdiv)
        fdiv_edges++;

`ifdef ANALOG_VIEW
    always @(clk_out or clk_outb)
        clock_edges++;
`endif

    task automatic case_power_down();
        bit locked, level_bad, clocks_low;
        int closings_before, timeouts_before, decisions_before, fdiv_before, clocks_before;
        real deadline;
        logic [15:0] data;
        cold_start(1'b0, 26.33, 1.0, "power-down, first lock");
        closings_before = closings;
        timeouts_before = timeout_windows.size();
        write_register(4'h3, 16'h7);
        repeat (3) @(posedge ref_clk);
        check(pd && !lock && !cal_fail && !pump_en && !bleed_en,
              "power-down: pd high, lock, cal_fail, pump and bleed low within 3 cycles of the write");

        write_word(27.67);
        repeat (30) @(posedge ref_clk);
        fdiv_before = fdiv_edges;
        clocks_before = clock_edges;
        decisions_before = decisions;
        level_bad = 1'b0;
        clocks_low = 1'b1;
        deadline = $realtime + 100e3;
        while ($realtime < deadline) begin
            #10;
            level_bad |= !pd || lock || cal_fail || pump_en || bleed_en || !cal || sel != 2'b00 || band != 4'd8
                         || p != 4'd11 || trim != 6'd32 || lean;
`ifdef ANALOG_VIEW
            clocks_low &= clk_out === 1'b0 && clk_outb === 1'b1;
`endif
        end
        read_register(4'h4, data);
        $display("      power-down: %0d divider edges and %0d output edges in 100 us, status %h", fdiv_edges - fdiv_before,
                 clock_edges - clocks_before, data);
        check(!level_bad, "power-down: lock, cal_fail, pump and bleed low and every control at its reset value while down");
        check(fdiv_edges == fdiv_before, "power-down: the divider stays stopped");
`ifdef ANALOG_VIEW
        check(clocks_low && clock_edges == clocks_before, "power-down: clk_out stays low and clk_outb high");
`endif
        check(data == 16'h0800 && closings == closings_before && timeout_windows.size() == timeouts_before
              && decisions == decisions_before,
              "power-down: the sequence held at PRESET, nothing closed, decided or timed out");
        read_register(4'h3, data);
        check(data == 16'h7, "power-down: the control register reads back the bit");

        write_register(4'h3, 16'h3);
        repeat (3) @(posedge ref_clk);
        check(!pd && cal && !lock, "power-down: clearing the bit starts calibration");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked && !cal_fail && closings == closings_before + 1 && timeout_windows.size() == timeouts_before,
              "power-down: lock at the new word after one closing, no time-out and no cal_fail");
        if (locked) begin
            check_band(27.67 * REF_HZ, "power-down");
            check_locked_run("power-down");
        end
    endtask

    // The shortest rst_n pulse of the datasheet, once between reference edges
    // in lock and once across a rising edge in power-down, with the divider
    // stopped. Every block resets, the registers return to their reset values
    // and the loop locks again at the reset word.
    localparam real RESET_PULSE_NS = 1.0;

    task automatic reset_pulse();
        rst_n = 1'b0;
        #(RESET_PULSE_NS);
        rst_n = 1'b1;
    endtask

    task automatic case_reset_pulse();
        bit locked;
        logic [15:0] word_integer, word_fraction, control;
        cold_start(1'b1, 26.33, 2.0, "reset pulse, first lock");
        @(posedge ref_clk);
        #2;
        reset_pulse();
        #0.1;
        check(!lock && !pump_en && !bleed_en && cal && dut.state_code == 4'd0,
              "reset pulse: lock, pump and bleed low and the sequence at PRESET at once");
        read_register(4'h0, word_integer);
        read_register(4'h1, word_fraction);
        read_register(4'h3, control);
        check(word_integer == 16'd27 && word_fraction == 16'd700 && control == 16'h3,
              "reset pulse: the word and the control register back at their reset values");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked && word_ratio() == 27.0 + 700.0 / 32768.0, "reset pulse: lock at the reset word");
        if (locked)
            check_band(word_ratio() * REF_HZ, "reset pulse");

        write_register(4'h3, 16'h7);
        repeat (20) @(posedge ref_clk);
        @(negedge ref_clk);
        #(REF_PERIOD_NS / 2.0 - RESET_PULSE_NS / 2.0);
        reset_pulse();
        repeat (3) @(posedge ref_clk);
        check(!pd && cal && !lock, "reset pulse: the pulse in power-down clears pd and starts calibration");
        wait_lock(LOCK_TIMEOUT_NS, locked);
        check(locked, "reset pulse: lock after the pulse in power-down");
        if (locked)
            check_locked_run("reset pulse, after power-down");
    endtask

    string case_name;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("no +case= given");
            $fatal(1);
        end
        $display("case %s", case_name);
        if (case_name == "cold_slow_low")
            cold_start(1'b0, 26.33, 4.7, "slow 26.33");
        else if (case_name == "cold_slow_high")
            cold_start(1'b0, 27.67, -6.3, "slow 27.67");
        else if (case_name == "cold_fast_low")
            cold_start(1'b1, 26.33, 9.1, "fast 26.33");
        else if (case_name == "cold_fast_high")
            cold_start(1'b1, 27.67, -10.9, "fast 27.67");
        else if (case_name == "word_change")
            case_word_change();
`ifndef ANALOG_VIEW
        else if (case_name == "relock")
            case_relock();
`endif
        else if (case_name == "missing_ref")
            case_missing_ref();
        else if (case_name == "cal_fail_high")
            case_cal_fail(1'b0, 30.5, "target above every band");
        else if (case_name == "cal_fail_low")
            case_cal_fail(1'b1, 23.5, "target below every band");
`ifndef ANALOG_VIEW
        else if (case_name == "railed")
            case_railed();
`endif
        else if (case_name == "override")
            case_override();
`ifndef ANALOG_VIEW
        else if (case_name == "trim_low_end")
            case_trim_saturates(1'b0, 14.5, 0, "trim saturates low");
        else if (case_name == "trim_high_end")
            case_trim_saturates(1'b1, -14.5, 63, "trim saturates high");
        else if (case_name == "trim_drift")
            case_trim_drift();
        else if (case_name == "trim_constant")
            case_trim_constant();
        else if (case_name == "trim_recover")
            case_trim_recover();
`endif
        else if (case_name == "registers")
            case_registers();
`ifndef ANALOG_VIEW
        else if (case_name == "lock_count")
            case_lock_count();
`endif
        else if (case_name == "word_writes")
            case_word_writes();
`ifndef ANALOG_VIEW
        else if (case_name == "acquire_drift")
            case_acquire_drift();
        else if (case_name == "acquire_fail")
            case_acquire_fail();
        else if (case_name == "restart_count")
            case_restart_count();
        else if (case_name == "watchdog_railed")
            case_watchdog_railed();
`endif
        else if (case_name == "range_slow_low")
            case_range_end(1'b0, 1'b0, "slow, low end");
        else if (case_name == "range_slow_high")
            case_range_end(1'b0, 1'b1, "slow, high end");
        else if (case_name == "range_fast_low")
            case_range_end(1'b1, 1'b0, "fast, low end");
        else if (case_name == "range_fast_high")
            case_range_end(1'b1, 1'b1, "fast, high end");
        else if (case_name == "power_down")
            case_power_down();
        else if (case_name == "reset_pulse")
            case_reset_pulse();
`ifdef ANALOG_VIEW
        else if (case_name == "cold_tt") begin
            view_tt = 1'b1;
            cold_start(1'b0, 27.0 + 700.0 / 32768.0, 0.0, "view tt 27 + 700/2^15");
        end
`endif
        else begin
            $display("unknown case %s", case_name);
            $fatal(1);
        end
        check_monitors();
        $display("logic: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
