`timescale 1ps/1ps

// A delay inside the Verilog stopped the transient under d_cosim (time step
// too small), so the clock-to-output delay is set on the d_cosim instance.
module mash_cosim #(
    parameter int INTEGER_PART = 27,
    parameter int FRACTION = 700
) (
    input  wire [1:0] pins_in,
    output wire [3:0] pins_out
);

    mash core (
        .ref_clk(pins_in[1]),
        .rst_n(pins_in[0]),
        .integer_part(5'(INTEGER_PART)),
        .fraction(15'(FRACTION)),
        .p(pins_out)
    );

endmodule
