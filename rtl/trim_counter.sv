module trim_counter (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       duty_high,
    output logic [5:0] trim,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [4:0] SETTLE_LAST = 5'd31;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        TRACK,
        HOLD
    } phase_t;

    phase_t     phase;
    logic [4:0] wait_cycles;
    logic [2:0] bit_index;
    logic       stepped;
    logic       stepped_down;
    logic       settled;
    logic       want_down;

    assign settled = wait_cycles == SETTLE_LAST;
    assign want_down = duty_high;
    assign done = phase == HOLD;

    // a code rising raises the duty; duty_high asks for a lower code
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            trim <= MID_CODE;
            wait_cycles <= '0;
            bit_index <= 3'd5;
            stepped <= 1'b0;
            stepped_down <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            wait_cycles <= '0;
        end else begin
            wait_cycles <= settled ? 5'd0 : wait_cycles + 5'd1;
            case (phase)
                IDLE: begin
                    phase <= SEARCH;
                    trim <= MID_CODE;
                    bit_index <= 3'd5;
                    stepped <= 1'b0;
                    wait_cycles <= '0;
                end

                // binary search, one bit a settling wait
                SEARCH:
                    if (settled) begin
                        if (want_down)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0)
                            phase <= TRACK;
                        else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end

                // single steps until the first reversal or an end code
                TRACK:
                    if (settled) begin
                        if (stepped && want_down != stepped_down)
                            phase <= HOLD;
                        else if (want_down ? trim == 6'd0 : trim == 6'd63)
                            phase <= HOLD;
                        else begin
                            trim <= want_down ? trim - 6'd1 : trim + 6'd1;
                            stepped <= 1'b1;
                            stepped_down <= want_down;
                        end
                    end

                HOLD: ;
            endcase
        end

endmodule
