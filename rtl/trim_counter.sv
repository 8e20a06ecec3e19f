module trim_counter (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       duty_high,
    output logic       lean,
    output logic [5:0] trim,
    output logic       done,
    output logic       saturated
);

    localparam logic [5:0] MID_CODE = 6'd32;

    // The first reading is taken after the code's 32-cycle settling wait with
    // lean low. lean is then high for 8 cycles, because the comparator needs
    // about 3 cycles to settle and the synchroniser adds 2.
    localparam logic [5:0] SETTLE_LAST = 6'd31;
    localparam logic [5:0] LEAN_LAST = 6'd39;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        STEP,
        TRACK
    } phase_t;

    // The phase is kept binary, so that the routed netlist's testbench can
    // read TRACK from its flops.
    (* fsm_encoding = "none" *)
    phase_t     phase;
    logic [5:0] wait_cycles;
    logic [2:0] bit_index;
    logic       stepped;
    logic       stepped_down;
    logic       above_low;
    logic [3:0] up_history;
    logic [3:0] down_history;
    logic [3:0] band_history;

    // a decision: above or below the deadband, or in the band
    logic decided;
    logic above;
    logic below;
    logic in_band;
    logic [3:0] up_votes;
    logic [3:0] down_votes;
    logic [3:0] band_votes;

    assign decided = wait_cycles == LEAN_LAST;
    assign above = above_low && duty_high;
    assign below = !above_low && !duty_high;
    assign in_band = !above && !below;
    assign done = phase == TRACK && !saturated;

    assign up_votes = {up_history[2:0], below};
    assign down_votes = {down_history[2:0], above};
    assign band_votes = {band_history[2:0], in_band};

    // three of four
    function automatic logic majority(input logic [3:0] votes);
        majority = (votes[0] && votes[1] && (votes[2] || votes[3])) || (votes[2] && votes[3] && (votes[0] || votes[1]));
    endfunction

    // a code rising raises the duty, so above the band asks for a lower code
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            trim <= MID_CODE;
            lean <= 1'b0;
            wait_cycles <= '0;
            bit_index <= 3'd5;
            stepped <= 1'b0;
            stepped_down <= 1'b0;
            above_low <= 1'b0;
            up_history <= '0;
            down_history <= '0;
            band_history <= '0;
            saturated <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            lean <= 1'b0;
            wait_cycles <= '0;
            saturated <= 1'b0;
        end else begin
            wait_cycles <= decided ? 6'd0 : wait_cycles + 6'd1;

            // readings with lean low, then high
            if (wait_cycles == SETTLE_LAST) begin
                above_low <= duty_high;
                lean <= 1'b1;
            end
            if (decided)
                lean <= 1'b0;

            case (phase)
                IDLE: begin
                    phase <= SEARCH;
                    trim <= MID_CODE;
                    lean <= 1'b0;
                    bit_index <= 3'd5;
                    stepped <= 1'b0;
                    wait_cycles <= '0;
                end

                // binary search, a bit cleared when above the band
                SEARCH:
                    if (decided) begin
                        if (above)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0)
                            phase <= STEP;
                        else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end

                // single steps until in the band, a reversal or an end code
                STEP:
                    if (decided) begin
                        if (in_band || (stepped && above != stepped_down)) begin
                            phase <= TRACK;
                        end else if (above ? trim == 6'd0 : trim == 6'd63) begin
                            phase <= TRACK;
                            saturated <= 1'b1;
                        end else begin
                            trim <= above ? trim - 6'd1 : trim + 6'd1;
                            stepped <= 1'b1;
                            stepped_down <= above;
                        end
                        up_history <= '0;
                        down_history <= '0;
                        band_history <= '0;
                    end

                // In lock a step needs 3 of the last 4 decisions on one side,
                // counted since the code last moved, and a decision inside the
                // deadband never moves the code, so a constant duty holds it.
                TRACK:
                    if (decided) begin
                        up_history <= up_votes;
                        down_history <= down_votes;
                        band_history <= band_votes;
                        if (majority(up_votes) || majority(down_votes)) begin
                            if (majority(up_votes) ? trim == 6'd63 : trim == 6'd0)
                                saturated <= 1'b1;
                            else begin
                                trim <= majority(up_votes) ? trim + 6'd1 : trim - 6'd1;
                                saturated <= 1'b0;
                                up_history <= '0;
                                down_history <= '0;
                                band_history <= '0;
                            end
                        end else if (majority(band_votes))
                            saturated <= 1'b0;
                    end
            endcase
        end

endmodule
