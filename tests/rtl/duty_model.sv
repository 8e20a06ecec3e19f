`timescale 1ns/1fs

module duty_model (
    input  logic       ref_clk,
    input  logic [5:0] trim,
    input  logic       lean,
    output logic       cmp
);

    localparam real STEP_PCT = 0.41;
    localparam real AVERAGE_TAU_NS = 25.0;
    localparam real REF_PERIOD_NS = 1.0e3 / 150.0;
    localparam real COMPARATOR_DELAY_NS = 1.0;

    // deadband half-width, and the time the threshold takes to follow lean
    localparam real DEADBAND_PCT = 0.4;
    localparam real LEAN_SETTLE_NS = 3.0 * REF_PERIOD_NS;

    // duty at code 32, set by the bench
    real offset_pct = 0.0;
    real average_pct = 50.0;

    // The offset slews to its target at a set rate, as the die warms.
    real target_pct = 0.0;
    real slew_pct_per_us = 0.0;

    logic lean_settled = 1'b0;
    real  slew_step;

    function automatic real duty_at(input int code);
        return 50.0 + offset_pct + STEP_PCT * (real'(code) - 32.0);
    endfunction

    function automatic real duty_pct();
        return duty_at(int'(trim));
    endfunction

    initial cmp = 1'b0;

    always @(lean)
        lean_settled <= #(LEAN_SETTLE_NS) lean;

    // slew of the offset, then the RC average of out against outb and the comparator
    always @(posedge ref_clk) begin
        slew_step = slew_pct_per_us * REF_PERIOD_NS * 1e-3;
        if (offset_pct < target_pct)
            offset_pct = offset_pct + slew_step < target_pct ? offset_pct + slew_step : target_pct;
        else if (offset_pct > target_pct)
            offset_pct = offset_pct - slew_step > target_pct ? offset_pct - slew_step : target_pct;
        average_pct = duty_pct() + (average_pct - duty_pct()) * $exp(-REF_PERIOD_NS / AVERAGE_TAU_NS);
        cmp <= #(COMPARATOR_DELAY_NS) average_pct > 50.0 + (lean_settled ? DEADBAND_PCT : -DEADBAND_PCT);
    end

endmodule
