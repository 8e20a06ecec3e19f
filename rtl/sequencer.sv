module sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [19:0] word,
    input  logic        override_on,
    input  logic [3:0]  override_band,
    input  logic        meter_done,
    input  logic [11:0] meter_count,
    input  logic        lock_found,
    input  logic        lock_lost,
    input  logic        trim_done,
    output logic        meter_restart,
    output logic        long_window,
    output logic        loop_on,
    output logic        lock_decided,
    output logic        locked,
    output logic        cal_fail,
    output logic        cal,
    output logic [1:0]  sel,
    output logic [3:0]  band,
    output logic [3:0]  state_code,
    output logic [1:0]  restarts
);

    localparam logic [1:0] LEVEL_MID = 2'b00;
    localparam logic [1:0] LEVEL_LOW = 2'b01;
    localparam logic [1:0] LEVEL_HIGH = 2'b10;

    // The filter preset needs up to 3.2 us to settle at the crossings, so a
    // level change waits 1024 cycles (6.8 us). A band change alone waits 16.
    localparam logic [9:0] SETTLE_LEVEL = 10'd1023;
    localparam logic [9:0] SETTLE_BAND = 10'd15;

    // Windows without a decision before the search runs again (54.6 us), and
    // time-outs restarted before cal_fail. The override is exempt, because a
    // search would not change its band.
    localparam logic [7:0] ACQUIRE_WINDOWS = 8'd128;
    localparam logic [1:0] ACQUIRE_RESTARTS = 2'd3;

    // one count is 2^15 * 27 / 1024 = 864 units of the divide word
    localparam logic [9:0] WORD_PER_COUNT = 10'd864;

    typedef enum logic [3:0] {
        PRESET = 4'd0,
        SEARCH = 4'd1,
        NEIGHBOUR = 4'd2,
        RANGE_LOW = 4'd3,
        RANGE_HIGH = 4'd4,
        RETURN = 4'd5,
        ACQUIRE = 4'd6,
        TRIM = 4'd7,
        LOCKED = 4'd8,
        FAILED = 4'd9
    } state_t;

    state_t      state;
    logic [9:0]  timer;
    logic        counting;
    logic [1:0]  bit_index;
    logic [3:0]  chosen;
    logic [3:0]  last_band;
    logic [22:0] last_distance;
    logic        last_below;
    logic        range_fail;
    logic [7:0]  acquire_windows;

    // measured less wanted, in units of 2^-15 of the divide ratio
    logic signed [23:0] error;
    logic [22:0] distance;
    logic        below;
    logic        above;
    logic        weighed;

    assign error = $signed({2'b00, 22'(meter_count) * 22'(WORD_PER_COUNT)}) - $signed({4'd0, word});

    assign state_code = state;
    assign lock_decided = state == TRIM || state == LOCKED;
    assign cal = !loop_on;
    assign long_window = !loop_on;

    // Outputs to the analog blocks and the modulator's reset leave flops, so
    // a change of state cannot glitch them. They follow the state by a cycle.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            loop_on <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            loop_on <= state == ACQUIRE || state == TRIM || state == LOCKED;
            locked <= state == LOCKED;
            cal_fail <= state == FAILED;
        end

    // a count starts once the settling wait has run out
    logic settled;
    logic measured;

    assign settled = !counting && timer == '0;
    assign measured = counting && meter_done;
    assign meter_restart = settled;

    // The product, the difference and the comparisons after them do not fit
    // one cycle at the slow corner, so a count is weighed in the cycle after
    // it arrives and each decision on it comes a cycle later.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            weighed <= 1'b0;
            distance <= '0;
            below <= 1'b0;
            above <= 1'b0;
        end else begin
            weighed <= measured;
            distance <= error < 0 ? 23'(-error) : 23'(error);
            below <= error < 0;
            above <= error > 0;
        end

    task automatic begin_measure(input logic [3:0] next_band, input logic [1:0] level,
                                 input logic [9:0] settle);
        band <= next_band;
        sel <= level;
        timer <= settle;
        counting <= 1'b0;
    endtask

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state <= PRESET;
            band <= 4'd8;
            sel <= LEVEL_MID;
            timer <= SETTLE_LEVEL;
            counting <= 1'b0;
            bit_index <= 2'd3;
            chosen <= 4'd8;
            last_band <= 4'd8;
            last_distance <= '0;
            last_below <= 1'b0;
            range_fail <= 1'b0;
            acquire_windows <= '0;
            restarts <= '0;
        end else if (restart || ((state == TRIM || state == LOCKED) && lock_lost)) begin
            state <= PRESET;
            restarts <= '0;
            begin_measure(4'd8, LEVEL_MID, SETTLE_LEVEL);
        end else begin
            if (timer != '0)
                timer <= timer - 10'd1;
            if (settled)
                counting <= 1'b1;

            case (state)
                // step 1, filter at vmid and band 8
                PRESET:
                    if (settled) begin
                        if (override_on) begin
                            state <= ACQUIRE;
                            band <= override_band;
                            acquire_windows <= '0;
                        end else begin
                            state <= SEARCH;
                            bit_index <= 2'd3;
                            begin_measure(4'd8, LEVEL_MID, SETTLE_BAND);
                        end
                    end

                // step 2, binary search from band 8 at vmid
                SEARCH:
                    if (weighed) begin
                        last_band <= band;
                        last_distance <= distance;
                        last_below <= below;
                        if (bit_index == 2'd0) begin
                            state <= NEIGHBOUR;
                            if (below)
                                begin_measure(band == 4'd15 ? band : band + 4'd1, LEVEL_MID, SETTLE_BAND);
                            else
                                begin_measure(band - 4'd1, LEVEL_MID, SETTLE_BAND);
                        end else begin
                            bit_index <= bit_index - 2'd1;
                            begin_measure((below ? band : band & ~(4'd1 << bit_index))
                                          | (4'd1 << (bit_index - 2'd1)), LEVEL_MID, SETTLE_BAND);
                        end
                    end

                // the neighbour the search did not measure, nearer kept
                NEIGHBOUR:
                    if (weighed) begin
                        chosen <= distance < last_distance ? band : last_band;
                        state <= RANGE_LOW;
                        range_fail <= 1'b0;
                        begin_measure(4'd0, LEVEL_LOW, SETTLE_LEVEL);
                    end

                // step 3, the ends of the reach: band 0 at vlo, band 15 at vhi
                RANGE_LOW:
                    if (weighed) begin
                        range_fail <= above;
                        state <= RANGE_HIGH;
                        begin_measure(4'd15, LEVEL_HIGH, SETTLE_LEVEL);
                    end

                RANGE_HIGH:
                    if (weighed) begin
                        if (range_fail || below) begin
                            state <= FAILED;
                            begin_measure(chosen, LEVEL_MID, SETTLE_LEVEL);
                        end else begin
                            state <= RETURN;
                            begin_measure(chosen, LEVEL_MID, SETTLE_LEVEL);
                        end
                    end

                RETURN:
                    if (settled) begin
                        state <= ACQUIRE;
                        acquire_windows <= '0;
                    end

                // step 4, loop closed, 16 exact windows wanted
                ACQUIRE:
                    if (lock_found) begin
                        state <= TRIM;
                        restarts <= '0;
                    end else if (meter_done && !override_on) begin
                        acquire_windows <= acquire_windows + 8'd1;
                        if (acquire_windows == ACQUIRE_WINDOWS - 8'd1) begin
                            if (restarts == ACQUIRE_RESTARTS) begin
                                state <= FAILED;
                                begin_measure(band, LEVEL_MID, SETTLE_LEVEL);
                            end else begin
                                state <= PRESET;
                                restarts <= restarts + 2'd1;
                                begin_measure(4'd8, LEVEL_MID, SETTLE_LEVEL);
                            end
                        end
                    end

                // step 5, lock decided, the port waits for the trim
                TRIM:
                    if (trim_done)
                        state <= LOCKED;

                // a saturated trim takes lock down with the loop still closed
                LOCKED:
                    if (!trim_done)
                        state <= TRIM;

                // held until a register write or a reset
                FAILED: ;

                default:
                    state <= PRESET;
            endcase
        end

endmodule
