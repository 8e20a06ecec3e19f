// vdd and vss reach the analog macro only. The logic takes its supply from
// the power grid of its own layout, which the integration ties to them.
module achillea (
    inout  wire        vdd,
    inout  wire        vss,
    input  wire        ref_in,
    output wire        clk_out,
    output wire        clk_outb,
    input  wire        rst_n,
    input  wire [3:0]  reg_addr,
    input  wire [15:0] reg_wdata,
    input  wire        reg_we,
    output wire [15:0] reg_rdata,
    output wire        lock,
    output wire        cal_fail
);

    wire       fdiv;
    wire       lead;
    wire       cmp;
    wire [3:0] band;
    wire [3:0] p;
    wire       pump_en;
    wire       bleed_en;
    wire       cal;
    wire [1:0] sel;
    wire [5:0] trim;
    wire       lean;
    wire       pd;

    achillea_logic control (
        .ref_in,
        .rst_n,
        .fdiv,
        .lead,
        .cmp,
        .reg_addr,
        .reg_wdata,
        .reg_we,
        .reg_rdata,
        .lock,
        .cal_fail,
        .band,
        .p,
        .pump_en,
        .bleed_en,
        .cal,
        .sel,
        .trim,
        .lean,
        .pd
    );

    achillea_analog analog (
        .vdd,
        .vss,
        .ref_in,
        .clk_out,
        .clk_outb,
        .pd,
        .fdiv,
        .lead,
        .cmp,
        .band0(band[0]),
        .band1(band[1]),
        .band2(band[2]),
        .band3(band[3]),
        .p0(p[0]),
        .p1(p[1]),
        .p2(p[2]),
        .p3(p[3]),
        .pump_en,
        .bleed_en,
        .cal,
        .sel0(sel[0]),
        .sel1(sel[1]),
        .trim0(trim[0]),
        .trim1(trim[1]),
        .trim2(trim[2]),
        .trim3(trim[3]),
        .trim4(trim[4]),
        .trim5(trim[5]),
        .lean
    );

endmodule
