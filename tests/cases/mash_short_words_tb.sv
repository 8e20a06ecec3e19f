`timescale 1ps/1ps

module mash_short_words_tb;

    localparam int HALF_PERIOD = 3333;
    localparam int WORDS = (1 << 15) + 16;

    logic ref_clk = 1'b1;
    logic rst_n = 1'b0;
    logic [3:0] p_one, p_quarter, p_half, p_last;
    int file;
    string path;

    always #HALF_PERIOD ref_clk = !ref_clk;

    // 1 and 32767 run without the dither, a quarter and a half have the shortest patterns
    mash dut_one (.ref_clk, .rst_n, .integer_part(5'd27), .fraction(15'd1), .p(p_one));
    mash dut_quarter (.ref_clk, .rst_n, .integer_part(5'd27), .fraction(15'd8192), .p(p_quarter));
    mash dut_half (.ref_clk, .rst_n, .integer_part(5'd26), .fraction(15'd16384), .p(p_half));
    mash dut_last (.ref_clk, .rst_n, .integer_part(5'd26), .fraction(15'd32767), .p(p_last));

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
            $fdisplay(file, "%0d %0d %0d %0d", p_one, p_quarter, p_half, p_last);
        end
        $fclose(file);
        $display("mash_short_words: %0d words", WORDS);
        $finish;
    end

endmodule
