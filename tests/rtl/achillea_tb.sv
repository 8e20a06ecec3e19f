`timescale 1ns/1fs

// The IP's top around the analog view at tt: lock at the reset word, the
// output clock at N f_ref, then power-down and power-up through the port.
module achillea_tb;

    localparam real REF_PERIOD_NS = 1.0e3 / 150.0;
    localparam real RATIO = 27.0 + 700.0 / 32768.0;

    logic        ref_in = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'h4;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    wire         clk_out, clk_outb, lock, cal_fail;
    supply1      vdd;
    supply0      vss;

    achillea ip (
        .vdd, .vss, .ref_in, .clk_out, .clk_outb, .rst_n,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .lock, .cal_fail
    );

    always #(REF_PERIOD_NS / 2.0) ref_in = !ref_in;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("pass  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_in);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_in);
        reg_we = 1'b0;
        reg_addr = 4'h4;
    endtask

    task automatic wait_lock(output real lock_ns);
        real deadline;
        deadline = $realtime + 150e3;
        while (!lock && $realtime < deadline)
            #10;
        lock_ns = $realtime;
    endtask

    // rising edges of clk_out over 4096 reference cycles
    int  out_edges = 0;
    bit  counting = 1'b0;
    bit  complement_bad = 1'b0;

    always @(posedge clk_out)
        if (counting)
            out_edges++;

    always @(clk_out)
        #0.001 if (counting && clk_outb !== !clk_out)
            complement_bad = 1'b1;

    task automatic check_output(input string label);
        real start_ns, hz;
        out_edges = 0;
        complement_bad = 1'b0;
        @(posedge ref_in);
        start_ns = $realtime;
        counting = 1'b1;
        repeat (4096) @(posedge ref_in);
        counting = 1'b0;
        hz = out_edges / (($realtime - start_ns) * 1e-9);
        $display("      %s: clk_out %.4f GHz over 4096 reference cycles, N f_ref %.4f GHz", label, hz / 1e9,
                 RATIO * 150e6 / 1e9);
        check(hz > RATIO * 150e6 - 1e6 && hz < RATIO * 150e6 + 1e6, {label, ": clk_out within 1 MHz of N f_ref"});
        check(!complement_bad, {label, ": clk_outb is the complement of clk_out"});
    endtask

    int  edges_down;
    real lock_ns;

    initial begin
        #50;
        @(negedge ref_in);
        rst_n = 1'b1;

        wait_lock(lock_ns);
        $display("      lock at %.2f us, status %h", lock_ns / 1e3, reg_rdata);
        check(lock && !cal_fail, "lock rises from reset with cal_fail low");
        check_output("locked");

        write_register(4'h3, 16'h7);
        repeat (20) @(posedge ref_in);
        edges_down = 0;
        fork
            begin
                repeat (3000) @(posedge ref_in);
            end
            forever @(clk_out or clk_outb) edges_down++;
        join_any
        disable fork;
        check(!lock && clk_out === 1'b0 && clk_outb === 1'b1 && edges_down == 0,
              "power-down: lock low, clk_out held low and clk_outb high");

        write_register(4'h3, 16'h3);
        wait_lock(lock_ns);
        check(lock && !cal_fail, "power-up: lock rises again");
        if (lock)
            check_output("after power-up");

        $display("achillea: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
