// The analog top is a SPICE subcircuit, so synthesis and the flow see it as a
// black box. views/achillea_analog.sv is its behavioural model.
(* blackbox *)
module achillea_analog (
    inout  wire vdd,
    inout  wire vss,
    input  wire ref_in,
    output wire clk_out,
    output wire clk_outb,
    input  wire pd,
    output wire fdiv,
    output wire lead,
    output wire cmp,
    input  wire band0,
    input  wire band1,
    input  wire band2,
    input  wire band3,
    input  wire p0,
    input  wire p1,
    input  wire p2,
    input  wire p3,
    input  wire pump_en,
    input  wire bleed_en,
    input  wire cal,
    input  wire sel0,
    input  wire sel1,
    input  wire trim0,
    input  wire trim1,
    input  wire trim2,
    input  wire trim3,
    input  wire trim4,
    input  wire trim5,
    input  wire lean
);

endmodule
