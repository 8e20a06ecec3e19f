`timescale 1ns/1fs

module loop_model (
    input  logic [3:0] band,
    input  logic [3:0] p,
    input  logic       pump_en,
    input  logic       bleed_en,
    input  logic       cal,
    input  logic [1:0] sel,
    input  logic       pd,
    output logic       ref_clk,
    output logic       fdiv,
    output logic       lead
);

`include "vco_curves.svh"

    // reference
    localparam real REF_PERIOD_NS = 1.0e3 / 150.0;

    // Second-order loop of pump, bleed, R1 and C1. C2 and R3 C3 are left
    // out, so the voltage step across R1 acts as a phase kick. At N = 27 the
    // -3 dB bandwidth is 1.23 MHz at 116 MHz/V (fast) and 1.45 MHz at
    // 143 MHz/V (slow), with a damping of 0.86 to 0.96.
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

    // The oscillator and divider stop, and start again, this long after pd
    // changes, so the divider runs on for about 20 edges into power-down.
    localparam real PD_DELAY_NS = 100.0;

    logic pd_late = 1'b0;

    always @(pd)
        pd_late <= #(PD_DELAY_NS) pd;

    // corner, set by the bench before the run
    bit  fast = 1'b0;
    real vlo = 0.287;
    real vmid = 0.545;
    real vhi = 0.856;
    real preset_tau = 0.66e-6;

    // bench disturbances
    real shift_hz = 0.0;
    real stop_from_ns = -1.0;
    real stop_to_ns = -1.0;
    real jump_ns = 0.0;
    bit  swallow = 1'b0;

    // state
    real vc1 = RAIL_LOW;
    real vco_left = 27.0;
    real vco_cycles = 0.0;
    int  modulus = 27;
    int  next_modulus = 27;
    bit  up = 1'b0;
    bit  dn = 1'b0;
    real last_ref_rise = 0.0;
    real lag_ns = 0.0;
    int  fdiv_edges = 0;

    // controls seen over the interval that ends at each event
    logic [3:0] band_seen = 4'd8;
    logic       pump_seen = 1'b0;
    logic       bleed_seen = 1'b0;
    logic       cal_seen = 1'b1;
    logic [1:0] sel_seen = 2'b00;
    logic       down_seen = 1'b0;

    function automatic real curve_hz(input logic [3:0] code, input real vctrl);
        real x, edge_x, slope;
        x = vctrl - CURVE_CENTRE;
        edge_x = vctrl < CURVE_LOW ? CURVE_LOW - CURVE_CENTRE
               : vctrl > CURVE_HIGH ? CURVE_HIGH - CURVE_CENTRE : x;
        slope = curve_slope(fast ? 2 : 1, code) + 2.0 * curve_bend(fast ? 2 : 1, code) * edge_x
              + 3.0 * curve_twist(fast ? 2 : 1, code) * edge_x * edge_x;
        return 1e9 * (curve_centre(fast ? 2 : 1, code) + curve_slope(fast ? 2 : 1, code) * edge_x
                      + curve_bend(fast ? 2 : 1, code) * edge_x * edge_x
                      + curve_twist(fast ? 2 : 1, code) * edge_x * edge_x * edge_x
                      + slope * (x - edge_x)) + shift_hz;
    endfunction

    // outside the bench's 0.3 to 0.9 V the curves go on at their end slopes
    function automatic real gain_hz_v(input logic [3:0] code, input real vctrl);
        real edge_x;
        edge_x = vctrl < CURVE_LOW ? CURVE_LOW - CURVE_CENTRE
               : vctrl > CURVE_HIGH ? CURVE_HIGH - CURVE_CENTRE : vctrl - CURVE_CENTRE;
        return 1e9 * (curve_slope(fast ? 2 : 1, code) + 2.0 * curve_bend(fast ? 2 : 1, code) * edge_x
                      + 3.0 * curve_twist(fast ? 2 : 1, code) * edge_x * edge_x);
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

    function automatic bit ref_running(input real at_ns);
        return !(at_ns >= stop_from_ns && at_ns < stop_to_ns);
    endfunction

    real now_ns, last_ns, next_rise, next_fall, next_edge, fdiv_fall, next_event;
    real lead_next;

    initial begin
        ref_clk = 1'b0;
        fdiv = 1'b0;
        lead = 1'b0;
        last_ns = 0.0;
        next_rise = 1.0;
        next_fall = 1.0 + REF_PERIOD_NS / 2.0;
        fdiv_fall = 1e30;
        forever begin
            next_edge = $realtime + edge_in_ns();
            next_event = next_rise;
            if (next_fall < next_event)
                next_event = next_fall;
            if (next_edge < next_event)
                next_event = next_edge;
            if (fdiv_fall < next_event)
                next_event = fdiv_fall;
            #(next_event - $realtime);
            now_ns = $realtime;

            advance(now_ns - last_ns);
            last_ns = now_ns;
            band_seen = band;
            pump_seen = pump_en;
            bleed_seen = bleed_en;
            cal_seen = cal;
            sel_seen = sel;

            // power-down stops the divider with fdiv high and clears the PFD,
            // and the divider starts a fresh cycle with fdiv low when it ends
            if (pd_late !== down_seen) begin
                down_seen = pd_late === 1'b1;
                lead <= 1'b0;
                up = 1'b0;
                dn = 1'b0;
                vco_left = modulus;
                fdiv = down_seen;
                fdiv_fall = 1e30;
            end

            if (jump_ns != 0.0) begin
                vco_left -= jump_ns * 1e-9 * curve_hz(band_seen, vc1);
                jump_ns = 0.0;
            end

            // divider edge, the retimed word taking effect a cycle later
            if (!down_seen && vco_left <= DUE_CYCLES) begin
                lag_ns = now_ns - last_ref_rise;
                fdiv_edges++;
                fdiv = 1'b1;
                fdiv_fall = now_ns + FDIV_HIGH_NS;
                modulus = next_modulus;
                next_modulus = 16 + int'(p);
                vco_left += modulus;
                if (swallow) begin
                    vco_left += modulus;
                    swallow = 1'b0;
                end
                if (up)
                    up = 1'b0;
                else
                    dn = 1'b1;
            end

            if (now_ns >= fdiv_fall - DUE_NS) begin
                fdiv = 1'b0;
                fdiv_fall = 1e30;
            end

            // reference edges, PFD and its lead flop
            if (now_ns >= next_rise - DUE_NS) begin
                if (ref_running(now_ns)) begin
                    ref_clk = 1'b1;
                    if (!down_seen) begin
                        lead <= #(LEAD_DELAY_NS) dn;
                        if (dn)
                            dn = 1'b0;
                        else
                            up = 1'b1;
                    end
                    last_ref_rise = now_ns;
                end
                next_rise += REF_PERIOD_NS;
            end

            if (now_ns >= next_fall - DUE_NS) begin
                if (ref_running(now_ns))
                    ref_clk = 1'b0;
                next_fall += REF_PERIOD_NS;
            end
        end
    end

endmodule
