`timescale 1ps/1ps

module mash_words_tb;

    localparam int HALF_PERIOD = 3333;
    localparam int WORDS = (1 << 15) + 16;

    logic ref_clk = 1'b1;
    logic rst_n = 1'b0;
    logic [3:0] p_150, p_700;
    int file;
    string path;

    always #HALF_PERIOD ref_clk = !ref_clk;

    mash dut_150 (.ref_clk, .rst_n, .integer_part(5'd27), .fraction(15'd150), .p(p_150));
    mash dut_700 (.ref_clk, .rst_n, .integer_part(5'd27), .fraction(15'd700), .p(p_700));

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no +out= file");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        repeat (4) @(negedge ref_clk);
        // release between falling edges, as the register block does
        @(posedge ref_clk);
        #1000 rst_n = 1'b1;
        for (int k = 1; k <= WORDS; k++) begin
            @(posedge ref_clk);
            $fdisplay(file, "%0d %0d", p_150, p_700);
        end
        $fclose(file);
        $display("mash_words: %0d words", WORDS);
        $finish;
    end

endmodule
