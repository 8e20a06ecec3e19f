`timescale 1ns/1fs

module duty_model (
    input  logic       ref_clk,
    input  logic [5:0] trim,
    output logic       cmp
);

    localparam real STEP_PCT = 0.41;
    localparam real AVERAGE_TAU_NS = 25.0;
    localparam real REF_PERIOD_NS = 1.0e3 / 150.0;
    localparam real COMPARATOR_DELAY_NS = 1.0;

    // duty at code 32, set by the bench
    real offset_pct = 0.0;
    real average_pct = 50.0;

    function automatic real duty_pct();
        return 50.0 + offset_pct + STEP_PCT * (real'(trim) - 32.0);
    endfunction

    initial cmp = 1'b0;

    // RC average of out against outb, then the comparator
    always @(posedge ref_clk) begin
        average_pct = duty_pct() + (average_pct - duty_pct()) * $exp(-REF_PERIOD_NS / AVERAGE_TAU_NS);
        cmp <= #(COMPARATOR_DELAY_NS) average_pct > 50.0;
    end

endmodule
