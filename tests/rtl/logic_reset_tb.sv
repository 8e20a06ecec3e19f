`timescale 1ns/1ps

module logic_reset_tb;

    logic        ref_in = 1'b0;
    logic        fdiv = 1'b0;
    logic        clocks_on = 1'b1;
    logic        rst_n = 1'b0;
    logic        lead = 1'b0;
    logic        cmp = 1'b0;
    logic [3:0]  reg_addr = 4'h4;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        lock, cal_fail, pump_en, bleed_en, cal, lean, pd;
    logic [3:0]  band, p;
    logic [1:0]  sel;
    logic [5:0]  trim;

    // fdiv a little slower than ref, as in a band below the target
    always #3.333 if (clocks_on) ref_in = !ref_in;
    always #3.5 if (clocks_on) fdiv = !fdiv;

    achillea_logic dut (
        .ref_in, .rst_n, .fdiv, .lead, .cmp,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .lock, .cal_fail, .band, .p, .pump_en, .bleed_en, .cal, .sel, .trim, .lean, .pd
    );

    localparam int OUTPUTS = 12;

    bit unknown [OUTPUTS];

    // every output, one bit of the list each
    task automatic sample();
        logic [OUTPUTS-1:0] bad;
        bad = {$isunknown(reg_rdata), $isunknown(lock), $isunknown(cal_fail), $isunknown(band),
               $isunknown(p), $isunknown(pump_en), $isunknown(bleed_en), $isunknown(cal),
               $isunknown(sel), $isunknown(trim), $isunknown(lean), $isunknown(pd)};
        for (int i = 0; i < OUTPUTS; i++)
            if (bad[OUTPUTS - 1 - i])
                unknown[i] = 1'b1;
    endtask

    function automatic string output_name(input int index);
        case (index)
            0: return "reg_rdata";
            1: return "lock";
            2: return "cal_fail";
            3: return "band";
            4: return "p";
            5: return "pump_en";
            6: return "bleed_en";
            7: return "cal";
            8: return "sel";
            9: return "trim";
            10: return "lean";
            11: return "pd";
            default: return "";
        endcase
    endfunction

    int errors = 0;

    task automatic expect_reset_values(input string when);
        if (lock !== 1'b0 || cal_fail !== 1'b0 || pump_en !== 1'b0 || bleed_en !== 1'b0 || cal !== 1'b1
            || sel !== 2'b00 || band !== 4'd8 || p !== 4'd11 || trim !== 6'd32 || lean !== 1'b0 || pd !== 1'b0) begin
            errors++;
            $display("FAIL  %s: outputs not at their reset values (lock %b cal_fail %b pump_en %b bleed_en %b cal %b sel %b band %0d p %0d trim %0d lean %b pd %b)",
                     when, lock, cal_fail, pump_en, bleed_en, cal, sel, band, p, trim, lean, pd);
        end else
            $display("pass  %s: outputs at their reset values", when);
    endtask

    int count;

    initial begin
        // power-up with reset low and both clocks running
        #200;
        sample();
        expect_reset_values("reset held from power-up");

        // release and run, every output sampled at each ref edge
        @(negedge ref_in);
        rst_n = 1'b1;
        repeat (2000) begin
            @(posedge ref_in);
            #1 sample();
            for (int address = 0; address < 16; address++) begin
                reg_addr = 4'(address);
                #0.01 sample();
            end
            reg_addr = 4'h4;
        end

        // asynchronous assertion with both clocks stopped
        clocks_on = 1'b0;
        #20 rst_n = 1'b0;
        #1 sample();
        expect_reset_values("reset asserted with the clocks stopped");
        clocks_on = 1'b1;
        #100 rst_n = 1'b1;
        repeat (50) @(posedge ref_in);
        sample();

        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i]) begin
                count++;
                $display("FAIL  %s unknown after reset", output_name(i));
            end
        $display("reset: %0d unknown outputs, %0d reset value errors", count, errors);
        $finish;
    end

endmodule
