module registers (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic [15:0] status,
    input  logic [5:0]  trim,
    input  logic [11:0] last_count,
    output logic [4:0]  integer_part,
    output logic [14:0] fraction,
    output logic        override_on,
    output logic [3:0]  override_band,
    output logic        pump_allowed,
    output logic        bleed_allowed,
    output logic        power_down,
    output logic        restart
);

    localparam logic [3:0] ADDR_INTEGER = 4'h0;
    localparam logic [3:0] ADDR_FRACTION = 4'h1;
    localparam logic [3:0] ADDR_BAND = 4'h2;
    localparam logic [3:0] ADDR_CONTROL = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_TRIM = 4'h5;
    localparam logic [3:0] ADDR_COUNT = 4'h6;

    // reset word 27 + 700/2^15
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            integer_part <= 5'd27;
            fraction <= 15'd700;
            override_on <= 1'b0;
            override_band <= 4'd8;
            pump_allowed <= 1'b1;
            bleed_allowed <= 1'b1;
            power_down <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= reg_we && (reg_addr == ADDR_INTEGER || reg_addr == ADDR_FRACTION
                                  || reg_addr == ADDR_BAND);
            if (reg_we)
                case (reg_addr)
                    ADDR_INTEGER: integer_part <= reg_wdata[4:0];
                    ADDR_FRACTION: fraction <= reg_wdata[14:0];
                    ADDR_BAND: {override_on, override_band} <= reg_wdata[4:0];
                    ADDR_CONTROL: {power_down, bleed_allowed, pump_allowed} <= reg_wdata[2:0];
                    default: ;
                endcase
        end

    always_comb
        case (reg_addr)
            ADDR_INTEGER: reg_rdata = {11'd0, integer_part};
            ADDR_FRACTION: reg_rdata = {1'b0, fraction};
            ADDR_BAND: reg_rdata = {11'd0, override_on, override_band};
            ADDR_CONTROL: reg_rdata = {13'd0, power_down, bleed_allowed, pump_allowed};
            ADDR_STATUS: reg_rdata = status;
            ADDR_TRIM: reg_rdata = {10'd0, trim};
            ADDR_COUNT: reg_rdata = {4'd0, last_count};
            default: reg_rdata = '0;
        endcase

endmodule
