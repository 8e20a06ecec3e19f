`timescale 1ps/1ps

// The model carries no delay of its own. Delays inside the Verilog stall the
// analog time step under d_cosim, so the clock-to-output delay is set on the
// d_cosim instance instead.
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
