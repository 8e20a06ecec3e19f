module achillea_logic (
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        lead,
    input  logic        cmp,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic        cal_fail,
    output logic [3:0]  band,
    output logic [3:0]  p,
    output logic        pump_en,
    output logic        bleed_en,
    output logic        cal,
    output logic [1:0]  sel,
    output logic [5:0]  trim,
    output logic        lean,
    output logic        pd
);

    // resets
    logic ref_rst_n;
    logic core_rst_n;
    logic fdiv_rst_n;
    logic power_down;
    logic run_n;

    // Power-down holds every block but the register block in reset. The fdiv
    // domain's reset is asserted without a clock, because the divider stops
    // with the oscillator, and is released two fdiv edges after it restarts.
    assign run_n = rst_n && !power_down;

    reset_sync ref_reset (.clk(ref_in), .rst_n, .sync_rst_n(ref_rst_n));
    reset_sync core_reset (.clk(ref_in), .rst_n(run_n), .sync_rst_n(core_rst_n));
    reset_sync fdiv_reset (.clk(fdiv), .rst_n(run_n), .sync_rst_n(fdiv_rst_n));

    // fdiv domain
    logic [11:0] gray;
    logic        ref_toggle;
    logic        lost_ack;
    logic        ref_lost;

    gray_counter counter (.fdiv, .rst_n(fdiv_rst_n), .gray);

    ref_watchdog watchdog (
        .fdiv,
        .rst_n(fdiv_rst_n),
        .ref_toggle,
        .ack(lost_ack),
        .ref_lost
    );

    // crossings into the ref domain
    logic [11:0] gray_sync;
    logic        lost_sync;
    logic        duty_high;

    // The Gray count is sampled on the falling edge. In lock it changes 0.9 to
    // 1.8 ns after the rising edge, so a ref clock tree about 1 ns late would
    // catch it moving at the rising edge.
    sync_bits #(.WIDTH(12), .FALLING(1'b1)) gray_crossing (
        .clk(ref_in), .rst_n(core_rst_n), .d(gray), .q(gray_sync)
    );
    sync_bits #(.WIDTH(1)) lost_crossing (.clk(ref_in), .rst_n(core_rst_n), .d(ref_lost), .q(lost_sync));
    sync_bits #(.WIDTH(1)) cmp_crossing (.clk(ref_in), .rst_n(core_rst_n), .d(cmp), .q(duty_high));

    // ref toggle for the watchdog, lost handshake and the lead flop's output
    logic [1:0] ref_phase;
    logic       lead_q;

    // The watchdog's toggle changes every second reference cycle. A flop
    // toggled every cycle is sampled at about its own rate, and while the
    // loop slips the modulator moves the divider edge back and forth across
    // the reference edge, which hides a toggle at each crossing.
    always_ff @(posedge ref_in or negedge core_rst_n)
        if (!core_rst_n) begin
            ref_phase <= '0;
            lost_ack <= 1'b0;
            lead_q <= 1'b0;
        end else begin
            ref_phase <= ref_phase + 2'd1;
            lost_ack <= lost_sync;
            lead_q <= lead;
        end

    assign ref_toggle = ref_phase[1];

    // registers
    logic [4:0]  integer_part;
    logic [14:0] fraction;
    logic        override_on;
    logic [3:0]  override_band;
    logic        pump_allowed;
    logic        bleed_allowed;
    logic        write_restart;
    logic [15:0] status;
    logic [11:0] meter_count;

    registers register_block (
        .ref_clk(ref_in),
        .rst_n(ref_rst_n),
        .reg_addr,
        .reg_wdata,
        .reg_we,
        .reg_rdata,
        .status,
        .trim,
        .last_count(meter_count),
        .integer_part,
        .fraction,
        .override_on,
        .override_band,
        .pump_allowed,
        .bleed_allowed,
        .power_down,
        .restart(write_restart)
    );

    // frequency meter and lock detector
    logic meter_restart;
    logic long_window;
    logic meter_done;
    logic loop_on;
    logic lock_found;
    logic lock_lost;

    fdiv_meter meter (
        .ref_clk(ref_in),
        .rst_n(core_rst_n),
        .gray(gray_sync),
        .restart(meter_restart),
        .long_window,
        .done(meter_done),
        .count(meter_count)
    );

    lock_detect lock_detector (
        .ref_clk(ref_in),
        .rst_n(core_rst_n),
        .enable(loop_on),
        .lead(lead_q),
        .window_done(meter_done),
        .window_count(meter_count),
        .lock_found,
        .lock_lost
    );

    // sequencer
    logic       lock_decided;
    logic       locked;
    logic       trim_done;
    logic [3:0] state_code;
    logic [1:0] restarts;

    sequencer control (
        .ref_clk(ref_in),
        .rst_n(core_rst_n),
        .restart(write_restart || lost_sync),
        .word({integer_part, fraction}),
        .override_on,
        .override_band,
        .meter_done,
        .meter_count,
        .lock_found,
        .lock_lost,
        .trim_done,
        .meter_restart,
        .long_window,
        .loop_on,
        .lock_decided,
        .locked,
        .cal_fail,
        .cal,
        .sel,
        .band,
        .state_code,
        .restarts
    );

    // duty-cycle trim, started by the lock decision
    logic trim_saturated;

    trim_counter trimmer (
        .ref_clk(ref_in),
        .rst_n(core_rst_n),
        .run(lock_decided),
        .duty_high,
        .lean,
        .trim,
        .done(trim_done),
        .saturated(trim_saturated)
    );

    // The modulator's accumulators run on the falling edge. The word reaches
    // them through falling-edge flops, so their adders have the whole cycle
    // and not the half cycle after the register block's rising edge.
    logic [4:0]  mash_integer;
    logic [14:0] mash_fraction;

    always_ff @(negedge ref_in or negedge ref_rst_n)
        if (!ref_rst_n) begin
            mash_integer <= 5'd27;
            mash_fraction <= 15'd700;
        end else begin
            mash_integer <= integer_part;
            mash_fraction <= fraction;
        end

    // modulator, held in reset outside step 4
    mash modulator (
        .ref_clk(ref_in),
        .rst_n(loop_on),
        .integer_part(mash_integer),
        .fraction(mash_fraction),
        .p
    );

    // The watchdog acts on the outputs directly, because the ref domain is
    // frozen while the reference is missing.
    assign pump_en = loop_on && pump_allowed && !ref_lost;
    assign bleed_en = loop_on && bleed_allowed && !ref_lost;
    assign lock = locked && !ref_lost;
    assign pd = power_down;

    assign status = {1'b0, trim_saturated, restarts, band, state_code, trim_done, lock_decided, cal_fail, lock};

endmodule
