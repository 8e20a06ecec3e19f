module gray_counter (
    input  logic        fdiv,
    input  logic        rst_n,
    output logic [11:0] gray
);

    logic [11:0] count;
    logic [11:0] next;

    assign next = count + 12'd1;

    // the code leaves a register, so the other domain never sees a decoding glitch
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= next;
            gray <= next ^ (next >> 1);
        end

endmodule
