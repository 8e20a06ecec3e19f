`timescale 1ns/1fs

// Behavioural model of the analog top for system simulation. Compile it with
// -I views in place of the black box in rtl/achillea_analog.sv.
module achillea_analog #(
    parameter string CORNER = "tt"
) (
    inout  wire  vdd,
    inout  wire  vss,
    input  wire  ref_in,
    output logic clk_out,
    output logic clk_outb,
    input  wire  pd,
    output logic fdiv,
    output logic lead,
    output logic cmp,
    input  wire  band0,
    input  wire  band1,
    input  wire  band2,
    input  wire  band3,
    input  wire  p0,
    input  wire  p1,
    input  wire  p2,
    input  wire  p3,
    input  wire  pump_en,
    input  wire  bleed_en,
    input  wire  cal,
    input  wire  sel0,
    input  wire  sel1,
    input  wire  trim0,
    input  wire  trim1,
    input  wire  trim2,
    input  wire  trim3,
    input  wire  trim4,
    input  wire  trim5,
    input  wire  lean
);

`include "achillea_analog_curves.svh"

    localparam int TT = 0;
    localparam int SLOW = 1;
    localparam int FAST = 2;

    // Second-order loop of pump, bleed, R1 and C1. C2 and R3 C3 are left out,
    // so the voltage step across R1 acts as a phase kick.
    localparam real I_CP = 100e-6;
    localparam real I_OFF = 20e-6;
    localparam real R1 = 13.6e3;
    localparam real C1 = 37.5e-12;

    // beyond these the pump has no headroom and its current stops
    localparam real RAIL_LOW = 0.2;
    localparam real RAIL_HIGH = 1.0;

    localparam real CURVE_LOW = 0.3;
    localparam real CURVE_HIGH = 0.9;
    localparam real CURVE_CENTRE = 0.6;
    localparam real FDIV_HIGH_NS = 2.0;
    localparam real LEAD_DELAY_NS = 0.1;

    // Delays are rounded to the 1 fs precision, so an event is taken as due
    // within these margins to avoid a wait of zero.
    localparam real DUE_NS = 1e-5;
    localparam real DUE_CYCLES = 1e-3;

    // corner, from the parameter or set_corner
    int  corner;
    real vlo;
    real vmid;
    real vhi;
    real preset_tau;
    real duty_mid_pct;
    real step_pct;
    real deadband_below_pct;
    real deadband_above_pct;
    real average_tau_ns;
    real lean_settle_ns;

    // Levels from the bias bench, preset time constants from the filter
    // bench's vhi-to-vmid settling, duty of out at code 31 and its step a code
    // from the corrector's fixed-code runs, deadband from its comparator.
    bit corner_set = 1'b0;

    task automatic set_corner(input int code);
        corner_set = 1'b1;
        corner = code;
        case (code)
            SLOW: begin
                vlo = 0.287;
                vmid = 0.545;
                vhi = 0.856;
                preset_tau = 0.66e-6;
                duty_mid_pct = 49.72;
                step_pct = 0.459;
                deadband_below_pct = 0.27;
                deadband_above_pct = 0.36;
                average_tau_ns = 36.0;
                lean_settle_ns = 17.0;
            end
            FAST: begin
                vlo = 0.317;
                vmid = 0.645;
                vhi = 0.946;
                preset_tau = 0.26e-6;
                duty_mid_pct = 50.37;
                step_pct = 0.0957;
                deadband_below_pct = 0.23;
                deadband_above_pct = 0.24;
                average_tau_ns = 29.0;
                lean_settle_ns = 14.0;
            end
            default: begin
                corner = TT;
                vlo = 0.302;
                vmid = 0.588;
                vhi = 0.901;
                preset_tau = 0.43e-6;
                duty_mid_pct = 49.84;
                step_pct = 0.1603;
                deadband_below_pct = 0.24;
                deadband_above_pct = 0.29;
                average_tau_ns = 36.0;
                lean_settle_ns = 17.0;
            end
        endcase
    endtask

    // controls
    logic [3:0] band;
    logic [3:0] p;
    logic [1:0] sel;
    logic [5:0] trim;

    assign band = {band3, band2, band1, band0};
    assign p = {p3, p2, p1, p0};
    assign sel = {sel1, sel0};
    assign trim = {trim5, trim4, trim3, trim2, trim1, trim0};

    // state
    real vc1 = RAIL_LOW;
    real vco_left = 27.0;
    real vco_cycles = 0.0;
    int  modulus = 27;
    int  next_modulus = 27;
    bit  up = 1'b0;
    bit  dn = 1'b0;
    real last_ns = 0.0;
    real last_ref_rise = 0.0;
    real lag_ns = 0.0;
    real fdiv_fall = 1e30;
    real average_pct = 50.0;

    // controls seen over the interval that ends at each event
    logic [3:0] band_seen = 4'd8;
    logic       pump_seen = 1'b0;
    logic       bleed_seen = 1'b0;
    logic       cal_seen = 1'b1;
    logic [1:0] sel_seen = 2'b00;
    logic       down_seen = 1'b1;

    function automatic real curve_hz(input logic [3:0] code, input real vctrl);
        real x, edge_x, slope;
        x = vctrl - CURVE_CENTRE;
        edge_x = vctrl < CURVE_LOW ? CURVE_LOW - CURVE_CENTRE
               : vctrl > CURVE_HIGH ? CURVE_HIGH - CURVE_CENTRE : x;
        slope = curve_slope(corner, code) + 2.0 * curve_bend(corner, code) * edge_x
              + 3.0 * curve_twist(corner, code) * edge_x * edge_x;
        return 1e9 * (curve_centre(corner, code) + curve_slope(corner, code) * edge_x
                      + curve_bend(corner, code) * edge_x * edge_x
                      + curve_twist(corner, code) * edge_x * edge_x * edge_x
                      + slope * (x - edge_x));
    endfunction

    // outside the bench's 0.3 to 0.9 V the curves go on at their end slopes
    function automatic real gain_hz_v(input logic [3:0] code, input real vctrl);
        real edge_x;
        edge_x = vctrl < CURVE_LOW ? CURVE_LOW - CURVE_CENTRE
               : vctrl > CURVE_HIGH ? CURVE_HIGH - CURVE_CENTRE : vctrl - CURVE_CENTRE;
        return 1e9 * (curve_slope(corner, code) + 2.0 * curve_bend(corner, code) * edge_x
                      + 3.0 * curve_twist(corner, code) * edge_x * edge_x);
    endfunction

    function automatic real duty_at(input int code);
        return duty_mid_pct + step_pct * (real'(code) - 31.0);
    endfunction

    function automatic real duty_pct();
        return duty_at(int'(trim));
    endfunction

    function automatic real preset_level();
        return sel_seen == 2'b01 ? vlo : sel_seen == 2'b10 ? vhi : vmid;
    endfunction

    function automatic real pump_current();
        real current;
        current = (pump_seen ? I_CP * (real'(up) - real'(dn)) : 0.0) - (bleed_seen ? I_OFF : 0.0);
        if ((vc1 >= RAIL_HIGH && current > 0.0) || (vc1 <= RAIL_LOW && current < 0.0))
            current = 0.0;
        return current;
    endfunction

    // frequency at the start of the interval and its slope (Hz, Hz/s)
    function automatic real start_hz();
        if (down_seen)
            return 0.0;
        if (cal_seen)
            return curve_hz(band_seen, vc1);
        return curve_hz(band_seen, vc1) + gain_hz_v(band_seen, vc1) * R1 * pump_current();
    endfunction

    function automatic real slope_hz_s();
        if (down_seen || cal_seen)
            return 0.0;
        return gain_hz_v(band_seen, vc1) * pump_current() / C1;
    endfunction

    function automatic real frequency_now();
        return start_hz() + slope_hz_s() * ($realtime - last_ns) * 1e-9;
    endfunction

    // oscillator cycles since time zero
    function automatic real cycles_now();
        real dt;
        dt = ($realtime - last_ns) * 1e-9;
        return vco_cycles + start_hz() * dt + 0.5 * slope_hz_s() * dt * dt;
    endfunction

    // In power-down the bias is off, so neither the pump nor the preset drives
    // the filter and its voltage is held.
    task automatic advance(input real dt_ns);
        real dt, f_start, f_slope, cycles;
        dt = dt_ns * 1e-9;
        if (down_seen)
            return;
        f_start = start_hz();
        f_slope = slope_hz_s();
        cycles = f_start * dt + 0.5 * f_slope * dt * dt;
        vco_left -= cycles;
        vco_cycles += cycles;
        if (cal_seen)
            vc1 = preset_level() + (vc1 - preset_level()) * $exp(-dt / preset_tau);
        else begin
            vc1 += pump_current() * dt / C1;
            if (vc1 > RAIL_HIGH)
                vc1 = RAIL_HIGH;
            if (vc1 < RAIL_LOW)
                vc1 = RAIL_LOW;
        end
    endtask

    function automatic real edge_in_ns();
        real f_start, f_slope, reach;
        f_start = start_hz();
        f_slope = slope_hz_s();
        if (vco_left <= DUE_CYCLES)
            return 0.0;
        reach = f_start * f_start + 2.0 * f_slope * vco_left;
        if (reach <= 0.0 || f_start <= 0.0)
            return 1e6;
        return 1e9 * 2.0 * vco_left / (f_start + $sqrt(reach));
    endfunction

    // Brings the state to now and takes the controls. Power-down stops the
    // divider with fdiv high and clears the PFD, and the divider starts a
    // fresh cycle with fdiv low when it ends.
    task automatic catch_up();
        advance($realtime - last_ns);
        last_ns = $realtime;
        band_seen = band;
        pump_seen = pump_en;
        bleed_seen = bleed_en;
        cal_seen = cal;
        sel_seen = sel;
        if (pd !== down_seen) begin
            down_seen = pd === 1'b1;
            up = 1'b0;
            dn = 1'b0;
            lead <= 1'b0;
            vco_left = modulus;
            fdiv = down_seen;
            fdiv_fall = 1e30;
        end
    endtask

    // divider edge, the retimed word taking effect a cycle later
    task automatic divider();
        if (!down_seen && vco_left <= DUE_CYCLES) begin
            lag_ns = $realtime - last_ref_rise;
            fdiv = 1'b1;
            fdiv_fall = $realtime + FDIV_HIGH_NS;
            modulus = next_modulus;
            next_modulus = 16 + int'(p);
            vco_left += modulus;
            if (up)
                up = 1'b0;
            else
                dn = 1'b1;
        end
        if ($realtime >= fdiv_fall - DUE_NS) begin
            fdiv = 1'b0;
            fdiv_fall = 1e30;
        end
    endtask

    event changed;

    // Icarus 13 fails an assertion on a comparison of a string parameter with a
    // literal of another length, so the name is copied to a variable first. A
    // corner that a testbench set at time zero is kept.
    string corner_name = CORNER;

    initial begin
        if (!corner_set)
            set_corner(corner_name == "slow" ? SLOW : corner_name == "fast" ? FAST : TT);
        fdiv = 1'b0;
        lead = 1'b0;
        cmp = 1'b0;
    end

    // the divider's own timer, woken early by any input that changes its course
    initial begin
        real wait_ns;
        #0;
        forever begin
            catch_up();
            divider();
            refresh();
            wait_ns = edge_in_ns();
            if (fdiv_fall - $realtime < wait_ns)
                wait_ns = fdiv_fall - $realtime;
            fork
                #(wait_ns);
                @(changed);
            join_any
            disable fork;
        end
    end

    always @(band or pump_en or bleed_en or cal or sel or pd)
        -> changed;

    // reference edge, PFD and its lead flop
    always @(posedge ref_in) begin
        catch_up();
        if (!down_seen) begin
            lead <= #(LEAD_DELAY_NS) dn;
            if (dn)
                dn = 1'b0;
            else
                up = 1'b1;
            last_ref_rise = $realtime;
        end
        refresh();
        -> changed;
    end

    // The output clock rises where the oscillator's phase crosses a whole
    // cycle and falls at the trim's duty into it, so its count follows the
    // loop exactly. Each edge is placed from the state at the edge before, so
    // an event of the loop between two edges moves the next one by a few ps
    // at most. In power-down clk_out is low and clk_outb high.
    real f_cached = 0.0;
    real slope_cached = 0.0;
    real duty_cached = 0.5;

    task automatic refresh();
        f_cached = start_hz();
        slope_cached = slope_hz_s();
        duty_cached = duty_pct() / 100.0;
    endtask

    initial begin
        real dt, phase, f_now, remaining, reach, target;
        clk_out = 1'b0;
        clk_outb = 1'b0;
        target = 0.0;
        #0;
        forever begin
            dt = ($realtime - last_ns) * 1e-9;
            f_now = f_cached + slope_cached * dt;
            if (down_seen || f_now <= 0.0) begin
                clk_out = 1'b0;
                clk_outb = down_seen;
                @(changed);
                #0;
                dt = ($realtime - last_ns) * 1e-9;
                target = $floor(vco_cycles + f_cached * dt + 0.5 * slope_cached * dt * dt) + 1.0;
            end else begin
                phase = vco_cycles + f_cached * dt + 0.5 * slope_cached * dt * dt;
                if (target < phase)
                    target = $floor(phase) + 1.0;
                remaining = target - phase;
                reach = f_now * f_now + 2.0 * slope_cached * remaining;
                #(reach > 0.0 ? 1e9 * 2.0 * remaining / (f_now + $sqrt(reach)) : 1e9 * remaining / f_now);
                if (clk_out) begin
                    clk_out = 1'b0;
                    clk_outb = 1'b1;
                    target = $floor(target) + 1.0;
                end else begin
                    clk_out = 1'b1;
                    clk_outb = 1'b0;
                    target = target + duty_cached;
                end
            end
        end
    end

    // Duty detector: RC average of out against outb and the comparator, whose
    // threshold follows lean after a delay. cmp is high in power-down.
    logic lean_settled = 1'b0;

    always @(lean)
        lean_settled <= #(lean_settle_ns) lean;

    always @(posedge ref_in) begin
        average_pct = duty_pct() + (average_pct - duty_pct()) * $exp(-(1.0e3 / 150.0) / average_tau_ns);
        if (down_seen)
            cmp <= 1'b1;
        else
            cmp <= #1.0 average_pct > 50.0 + (lean_settled ? deadband_above_pct : -deadband_below_pct);
    end

endmodule
