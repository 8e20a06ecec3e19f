module lock_detect (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        lead,
    input  logic        window_done,
    input  logic [11:0] window_count,
    output logic        lock_found,
    output logic        lock_lost
);

    localparam logic [11:0] EXACT_COUNT = 12'd64;
    localparam logic [4:0]  WINDOWS_NEEDED = 5'd16;

    logic       lead_seen;
    logic       window_good;
    logic [4:0] run;

    // a lead event spoils its whole window as well as ending lock at once
    assign window_good = window_count == EXACT_COUNT && !lead_seen && !lead;
    assign lock_lost = enable && (lead || (window_done && !window_good));
    assign lock_found = run == WINDOWS_NEEDED;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            lead_seen <= 1'b0;
            run <= '0;
        end else if (!enable) begin
            lead_seen <= 1'b0;
            run <= '0;
        end else begin
            if (window_done)
                lead_seen <= 1'b0;
            else if (lead)
                lead_seen <= 1'b1;

            if (lead || (window_done && !window_good))
                run <= '0;
            else if (window_done && run != WINDOWS_NEEDED)
                run <= run + 5'd1;
        end

endmodule
