`timescale 1ns/1fs

// The view's output and divider frequencies at tt against the oscillator
// curves of the logic testbench and the oscillator bench's own points.
module view_curves_tb;

`include "vco_curves.svh"

    localparam int TT = 0;
    localparam real REF_PERIOD_NS = 1.0e3 / 150.0;
    localparam real CURVE_LOW = 0.3;
    localparam real CURVE_HIGH = 0.9;
    localparam real CURVE_CENTRE = 0.6;
    localparam real GATE_NS = 50.0;
    localparam real TOLERANCE_HZ = 0.1e6;
    localparam int  MODULUS = 27;

    logic       ref_in = 1'b0;
    logic       pd = 1'b0;
    logic [3:0] band = 4'd8;
    logic [3:0] p = 4'(MODULUS - 16);
    logic [5:0] trim = 6'd31;
    logic       clk_out, clk_outb, fdiv, lead, cmp;
    supply1     vdd;
    supply0     vss;

    // the filter floats with the pump, bleed and preset off, so the control
    // voltage stays where the bench puts it
    achillea_analog #(.CORNER("tt")) analog (
        .vdd, .vss, .ref_in, .clk_out, .clk_outb, .pd, .fdiv, .lead, .cmp,
        .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]),
        .p0(p[0]), .p1(p[1]), .p2(p[2]), .p3(p[3]),
        .pump_en(1'b0), .bleed_en(1'b0), .cal(1'b0), .sel0(1'b0), .sel1(1'b0),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .trim5(trim[5]),
        .lean(1'b0)
    );

    always #(REF_PERIOD_NS / 2.0) ref_in = !ref_in;

    // the curve of the logic testbench, continued at its end slopes
    function automatic real curve_hz(input int code, input real vctrl);
        real x, edge_x, slope;
        x = vctrl - CURVE_CENTRE;
        edge_x = vctrl < CURVE_LOW ? CURVE_LOW - CURVE_CENTRE
               : vctrl > CURVE_HIGH ? CURVE_HIGH - CURVE_CENTRE : x;
        slope = curve_slope(TT, 4'(code)) + 2.0 * curve_bend(TT, 4'(code)) * edge_x
              + 3.0 * curve_twist(TT, 4'(code)) * edge_x * edge_x;
        return 1e9 * (curve_centre(TT, 4'(code)) + curve_slope(TT, 4'(code)) * edge_x
                      + curve_bend(TT, 4'(code)) * edge_x * edge_x
                      + curve_twist(TT, 4'(code)) * edge_x * edge_x * edge_x
                      + slope * (x - edge_x));
    endfunction

    // rising edges of both clocks and the times of the first and last
    int  out_edges = 0;
    int  fdiv_edges = 0;
    real out_first, out_last, fdiv_first, fdiv_last;
    bit  gate_open = 1'b0;

    always @(posedge clk_out)
        if (gate_open) begin
            if (out_edges == 0)
                out_first = $realtime;
            out_last = $realtime;
            out_edges++;
        end

    always @(posedge fdiv)
        if (gate_open) begin
            if (fdiv_edges == 0)
                fdiv_first = $realtime;
            fdiv_last = $realtime;
            fdiv_edges++;
        end

    int  passed = 0;
    int  failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("pass  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    task automatic measure(input int code, input real vctrl, output real out_hz, output real fdiv_hz);
        band = 4'(code);
        #1;
        analog.vc1 = vctrl;
        -> analog.changed;
        #(4 * REF_PERIOD_NS);
        out_edges = 0;
        fdiv_edges = 0;
        gate_open = 1'b1;
        #(GATE_NS);
        gate_open = 1'b0;
        out_hz = 1e9 * (out_edges - 1) / (out_last - out_first);
        fdiv_hz = 1e9 * (fdiv_edges - 1) / (fdiv_last - fdiv_first);
    endtask

    real out_hz, fdiv_hz, expected_hz, worst_out_hz, worst_fdiv_hz, worst_bench_hz, error_hz;
    int  points, bench_points, fields, file, code;
    real vctrl, f_ghz;
    string corner;

    initial begin
        #10;

        // grid of every band from 0.2 to 1.0 V, beyond the bench's 0.3 to 0.9 V
        worst_out_hz = 0.0;
        worst_fdiv_hz = 0.0;
        points = 0;
        for (code = 0; code < 16; code++)
            for (int step = 0; step <= 16; step++) begin
                vctrl = 0.2 + 0.05 * step;
                measure(code, vctrl, out_hz, fdiv_hz);
                expected_hz = curve_hz(code, vctrl);
                error_hz = out_hz - expected_hz;
                if ((error_hz < 0.0 ? -error_hz : error_hz) > worst_out_hz)
                    worst_out_hz = error_hz < 0.0 ? -error_hz : error_hz;
                error_hz = fdiv_hz * MODULUS - expected_hz;
                if ((error_hz < 0.0 ? -error_hz : error_hz) > worst_fdiv_hz)
                    worst_fdiv_hz = error_hz < 0.0 ? -error_hz : error_hz;
                points++;
            end
        $display("      grid: %0d points, clk_out within %.1f kHz and 27 fdiv within %.1f kHz of the curves",
                 points, worst_out_hz / 1e3, worst_fdiv_hz / 1e3);
        check(worst_out_hz <= TOLERANCE_HZ, "clk_out frequency within 0.1 MHz of the curves at tt on the grid");
        check(worst_fdiv_hz <= TOLERANCE_HZ, "27 times the fdiv frequency within 0.1 MHz of the curves at tt on the grid");

        // the oscillator bench's own points at tt
        worst_bench_hz = 0.0;
        bench_points = 0;
        file = $fopen("tests/cases/vco_bands.txt", "r");
        check(file != 0, "the band table opens");
        while (file != 0 && !$feof(file)) begin
            fields = $fscanf(file, "%s %d %f %f\n", corner, code, vctrl, f_ghz);
            if (fields != 4) begin
                fields = $fgets(corner, file);
                continue;
            end
            if (corner != "tt" || (vctrl != 0.3 && vctrl != 0.6 && vctrl != 0.9))
                continue;
            measure(code, vctrl, out_hz, fdiv_hz);
            error_hz = out_hz - f_ghz * 1e9;
            if ((error_hz < 0.0 ? -error_hz : error_hz) > worst_bench_hz)
                worst_bench_hz = error_hz < 0.0 ? -error_hz : error_hz;
            bench_points++;
        end
        if (file != 0)
            $fclose(file);
        $display("      bench points: %0d at tt, clk_out within %.1f kHz", bench_points, worst_bench_hz / 1e3);
        check(bench_points == 48, "the table holds the bench's 48 points at tt at 0.3, 0.6 and 0.9 V");
        check(worst_bench_hz <= TOLERANCE_HZ, "clk_out frequency within 0.1 MHz of the bench's points at tt");

        // duty of out at codes 16 and 46 against the corrector's fixed-code runs at tt
        check_duty(16, 47.37);
        check_duty(46, 52.18);

        $display("view_curves: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    task automatic check_duty(input int code, input real measured_pct);
        real rise, fall, next_rise, duty_pct;
        trim = 6'(code);
        band = 4'd8;
        #1;
        -> analog.changed;
        #(4 * REF_PERIOD_NS);
        @(posedge clk_out) rise = $realtime;
        @(negedge clk_out) fall = $realtime;
        @(posedge clk_out) next_rise = $realtime;
        duty_pct = 100.0 * (fall - rise) / (next_rise - rise);
        $display("      duty at code %0d: %.3f%%, corrector run %.2f%%", code, duty_pct, measured_pct);
        check(duty_pct > measured_pct - 0.1 && duty_pct < measured_pct + 0.1,
              $sformatf("clk_out duty at code %0d within 0.1%% of the corrector's run at tt", code));
    endtask

endmodule
