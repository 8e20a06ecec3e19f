module fdiv_meter (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [11:0] gray,
    input  logic        restart,
    input  logic        long_window,
    output logic        done,
    output logic [11:0] count
);

    logic [11:0] binary;
    logic [11:0] start_value;
    logic [9:0]  cycles;
    logic [9:0]  last_cycle;

    for (genvar i = 0; i < 12; i++) begin : decode
        assign binary[i] = ^(gray >> i);
    end

    assign last_cycle = long_window ? 10'd1023 : 10'd63;

    // windows follow each other with no gap, each end reading the start of the next
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            cycles <= '0;
            start_value <= '0;
            done <= 1'b0;
            count <= '0;
        end else if (restart) begin
            cycles <= '0;
            start_value <= binary;
            done <= 1'b0;
        end else if (cycles == last_cycle) begin
            cycles <= '0;
            start_value <= binary;
            done <= 1'b1;
            count <= binary - start_value;
        end else begin
            cycles <= cycles + 10'd1;
            done <= 1'b0;
        end

endmodule
