module sync_bits #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    // With FALLING the first flop samples on the falling edge and the second
    // takes it on the next rising edge, so the logic after q has the whole
    // cycle and the first flop still has half a cycle to settle.
    if (FALLING) begin : falling_edge
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n)
                first <= '0;
            else
                first <= d;

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)
                q <= '0;
            else
                q <= first;
    end else begin : rising_edge
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                first <= '0;
                q <= '0;
            end else begin
                first <= d;
                q <= first;
            end
    end

endmodule
