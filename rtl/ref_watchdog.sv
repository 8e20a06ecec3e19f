module ref_watchdog (
    input  logic fdiv,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic ack,
    output logic ref_lost
);

    localparam logic [3:0] QUIET_LIMIT = 4'd8;

    logic [2:0] toggle_sync;
    logic [1:0] ack_sync;
    logic [3:0] quiet;
    logic [3:0] quiet_next;
    logic       toggled;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) begin
            toggle_sync <= '0;
            ack_sync <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            ack_sync <= {ack_sync[0], ack};
        end

    assign toggled = toggle_sync[2] != toggle_sync[1];
    assign quiet_next = toggled ? 4'd0 : (quiet == QUIET_LIMIT ? quiet : quiet + 4'd1);

    // The flag is held until the ref domain has seen it and answered, so a
    // reference that comes back after one edge still restarts the sequencer.
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) begin
            quiet <= '0;
            ref_lost <= 1'b0;
        end else begin
            quiet <= quiet_next;
            if (ref_lost)
                ref_lost <= !ack_sync[1];
            else
                ref_lost <= quiet_next == QUIET_LIMIT && !ack_sync[1];
        end

endmodule
