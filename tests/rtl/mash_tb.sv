`timescale 1ps/1ps

module mash_tb;

    localparam int MODULUS = 1 << 15;
    localparam int HALF_PERIOD = 3333;
    localparam int INTEGER_PART = 27;
    // The first exact window starts after two edges of reset release, three
    // of carry pipeline fill and the output register.
    localparam int FIRST_EXACT = 6;
    localparam int WORDS = FIRST_EXACT + 4 * MODULUS;
    localparam int DUMP_WORDS = 256;

    logic ref_clk = 1'b1;
    logic rst_n = 1'b1;
    logic [3:0] p_150, p_700, p_151;

    always #HALF_PERIOD ref_clk = !ref_clk;

    mash dut_150 (.ref_clk, .rst_n, .integer_part(5'(INTEGER_PART)), .fraction(15'd150), .p(p_150));
    mash dut_700 (.ref_clk, .rst_n, .integer_part(5'(INTEGER_PART)), .fraction(15'd700), .p(p_700));
    mash dut_151 (.ref_clk, .rst_n, .integer_part(5'(INTEGER_PART)), .fraction(15'd151), .p(p_151));

    int passed = 0;
    int failed = 0;

    task automatic judge(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("pass  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // words after reset release, by falling edges since release
    localparam int WORD_150 = 0;
    localparam int WORD_700 = 1;
    localparam int WORD_151 = 2;

    logic [3:0] words [0:2][1:WORDS];

    // Every window of `length` words from FIRST_EXACT on, over one whole
    // period of window starts, must sum to `expected`.
    function automatic bit windows_exact(input int word, input int length, input int expected);
        int sum = 0;
        for (int k = FIRST_EXACT; k < FIRST_EXACT + length; k++)
            sum += int'(words[word][k]) - (INTEGER_PART - 16);
        for (int start = FIRST_EXACT; start < FIRST_EXACT + length; start++) begin
            if (sum != expected) begin
                $display("      window from word %0d sums to %0d, not %0d", start, sum, expected);
                return 0;
            end
            sum += int'(words[word][start + length]) - int'(words[word][start]);
        end
        return 1;
    endfunction

    function automatic bit in_range(input int word);
        logic [3:0] value;
        for (int k = 1; k <= WORDS; k++) begin
            // Icarus 13 reports every element of a two-dimensional array as
            // unknown, so the word is copied before it is tested.
            value = words[word][k];
            if ($isunknown(value)) begin
                $display("      word %0d is unknown", k);
                return 0;
            end
            if (int'(value) < INTEGER_PART - 16 - 3 || int'(value) > INTEGER_PART - 16 + 4) begin
                $display("      word %0d is %0d, outside -3..+4 of the integer part", k, value);
                return 0;
            end
        end
        return 1;
    endfunction

    task automatic dump(input string prefix);
        int file;
        file = $fopen({prefix, "_700.txt"}, "w");
        if (file == 0)
            $fatal(1, "cannot write %s_700.txt", prefix);
        for (int k = 1; k <= DUMP_WORDS; k++)
            $fdisplay(file, "%0d %0d", k, words[WORD_700][k]);
        $fclose(file);
        file = $fopen({prefix, "_150.txt"}, "w");
        if (file == 0)
            $fatal(1, "cannot write %s_150.txt", prefix);
        for (int k = 1; k <= DUMP_WORDS; k++)
            $fdisplay(file, "%0d %0d", k, words[WORD_150][k]);
        $fclose(file);
    endtask

    initial begin
        bit reset_known;
        string prefix;

        // reset
        reset_known = 1;
        #1000 rst_n = 1'b0;
        repeat (4) begin
            @(posedge ref_clk);
            reset_known &= (p_150 === 4'd11) && (p_700 === 4'd11) && (p_151 === 4'd11);
            @(negedge ref_clk);
            #1;
            reset_known &= (p_150 === 4'd11) && (p_700 === 4'd11) && (p_151 === 4'd11);
        end
        judge(reset_known, "word holds 27 during reset");

        // Release between falling edges, as the register block does.
        @(posedge ref_clk);
        #1000 rst_n = 1'b1;

        for (int k = 1; k <= WORDS; k++) begin
            @(posedge ref_clk);
            words[WORD_150][k] = p_150;
            words[WORD_700][k] = p_700;
            words[WORD_151][k] = p_151;
        end

        judge(in_range(WORD_150), "X = 150 stays within -3..+4");
        judge(in_range(WORD_700), "X = 700 stays within -3..+4");
        judge(windows_exact(WORD_150, MODULUS, 150), "X = 150 sums to 150 over every 2^15 window");
        judge(windows_exact(WORD_700, MODULUS, 700), "X = 700 sums to 700 over every 2^15 window");
        judge(windows_exact(WORD_151, 2 * MODULUS, 302), "X = 151 sums to 302 over every 2^16 window");

        if ($value$plusargs("dump=%s", prefix))
            dump(prefix);

        $display("mash: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "mash: failed");
        $finish;
    end

endmodule
