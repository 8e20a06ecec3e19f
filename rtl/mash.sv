module mash (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [4:0]  integer_part,
    input  logic [14:0] fraction,
    output logic [3:0]  p
);

    // reset release
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign run_n = release_sync[1];

    // dither sequence
    // The register is a 15-bit LFSR with the all-zero state spliced in, so
    // the bit sequence repeats after exactly 2^15 cycles and holds 2^14 ones.
    logic [14:0] dither_state;
    logic        dither_bit;

    assign dither_bit = dither_state[14] ^ dither_state[13] ^ (dither_state[13:0] == 14'd0);

    always_ff @(negedge ref_clk or negedge run_n)
        if (!run_n)
            dither_state <= '0;
        else
            dither_state <= {dither_state[13:0], dither_bit};

    // The dither is (1 - z^-1)(1 - z^-14) applied to the bit sequence. Its
    // running sums come back to their start every 2^15 cycles (the third one
    // modulo 2^15), so with an even fraction the whole modulator repeats every
    // 2^15 cycles and any 2^15 words sum to exactly the fraction. The dither
    // spans -2..+2 and is held off within two codes of either end.
    logic       dither_on;
    logic [2:0] dither_plus_two;

    assign dither_on = (fraction >= 15'd2) && (fraction <= 15'd32765);
    assign dither_plus_two = dither_on
        ? 3'(dither_bit) + 3'(!dither_state[0]) + 3'(!dither_state[13]) + 3'(dither_state[14])
        : 3'd2;

    // accumulators
    logic [14:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;
    logic [15:0] next1, next2, next3;

    assign next1 = 16'(sum1) + 16'(fraction) + 16'(dither_plus_two) - 16'd2;
    assign next2 = 16'(sum2) + 16'(sum1);
    assign next3 = 16'(sum3) + 16'(sum2);

    always_ff @(negedge ref_clk or negedge run_n)
        if (!run_n) begin
            {carry1, sum1} <= '0;
            {carry2, sum2} <= '0;
            {carry3, sum3} <= '0;
        end else begin
            {carry1, sum1} <= next1;
            {carry2, sum2} <= next2;
            {carry3, sum3} <= next3;
        end

    // noise cancellation
    logic [1:0] carry1_delay;
    logic [1:0] carry2_delay;
    logic [1:0] carry3_delay;
    logic [2:0] shaped_plus_three;

    always_ff @(negedge ref_clk or negedge run_n)
        if (!run_n) begin
            carry1_delay <= '0;
            carry2_delay <= '0;
            carry3_delay <= '0;
        end else begin
            carry1_delay <= {carry1_delay[0], carry1};
            carry2_delay <= {carry2_delay[0], carry2};
            carry3_delay <= {carry3_delay[0], carry3};
        end

    // Each stage adds the registered sum of the one before, so the output is
    // y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], in -3..+4.
    // It is formed as y + 3 from inverted carries to keep every term positive.
    assign shaped_plus_three = 3'(carry1_delay[1])
                             + 3'(carry2_delay[0]) + 3'(!carry2_delay[1])
                             + 3'(carry3) + {1'b0, !carry3_delay[0], 1'b0} + 3'(carry3_delay[1]);

    // output word
    logic [5:0] word_plus_nineteen;

    assign word_plus_nineteen = 6'(integer_part) + 6'(shaped_plus_three);

    // Reset holds the word at 11, a division by 27. Out-of-range words
    // saturate at 16 and 31 rather than wrap.
    always_ff @(negedge ref_clk or negedge run_n)
        if (!run_n)
            p <= 4'd11;
        else if (word_plus_nineteen < 6'd19)
            p <= 4'd0;
        else if (word_plus_nineteen > 6'd34)
            p <= 4'd15;
        else
            p <= 4'(word_plus_nineteen - 6'd19);

endmodule
