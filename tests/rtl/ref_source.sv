`timescale 1ns/1fs

module ref_source (
    output logic ref_clk
);

    localparam real REF_PERIOD_NS = 1.0e3 / 150.0;

    // a window without edges, set by the bench
    real stop_from_ns = -1.0;
    real stop_to_ns = -1.0;
    real last_ref_rise = 0.0;

    function automatic bit running(input real at_ns);
        return !(at_ns >= stop_from_ns && at_ns < stop_to_ns);
    endfunction

    // edges at absolute times, so the period does not gather rounding
    real next_rise = 1.0;

    initial begin
        ref_clk = 1'b0;
        forever begin
            #(next_rise - $realtime);
            if (running($realtime)) begin
                ref_clk = 1'b1;
                last_ref_rise = $realtime;
            end
            #(next_rise + REF_PERIOD_NS / 2.0 - $realtime);
            if (running($realtime))
                ref_clk = 1'b0;
            next_rise += REF_PERIOD_NS;
        end
    end

endmodule
