`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        test_fast = 1'b1;
    logic        start = 1'b0;
    logic        vco_a = 1'b0;
    logic        vco_b = 1'b0;
    logic        clocks_running = 1'b0;
    logic [11:0] count_a, count_b;
    logic        done;
    logic        sel_rail, sel_lo, sel_hi;
    logic [4:0]  trim;
    logic        trim_half;
    logic        cal_done;
    logic [11:0] lo_a, lo_b, hi_a, hi_b;

    bosc_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_fast (test_fast),
        .start     (start),
        .vco_a     (vco_a),
        .vco_b     (vco_b),
        .count_a   (count_a),
        .count_b   (count_b),
        .done      (done),
        .sel_rail  (sel_rail),
        .sel_lo    (sel_lo),
        .sel_hi    (sel_hi),
        .trim      (trim),
        .trim_half (trim_half),
        .cal_done  (cal_done),
        .lo_a      (lo_a),
        .lo_b      (lo_b),
        .hi_a      (hi_a),
        .hi_b      (hi_b)
    );

    int checks = 0;
    int failures = 0;

    wire [94:0] outputs = {count_a, count_b, done, sel_rail, sel_lo, sel_hi, trim, trim_half,
                           cal_done, lo_a, lo_b, hi_a, hi_b};

    task automatic check_known(input string when);
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("FAIL unknown output %s: %b", when, outputs);
        end
    endtask

    always #5 clk = clocks_running ? ~clk : clk;
    always #1.6 vco_a = clocks_running ? ~vco_a : vco_a;
    always #1.7 vco_b = clocks_running ? ~vco_b : vco_b;

    initial begin
        // Reset from power-up with every clock stopped: the outputs must be
        // known from the asynchronous reset alone.
        #3 rst_n = 1'b0;
        #2 check_known("in reset with clocks stopped");

        clocks_running = 1'b1;
        repeat (4) @(posedge clk);
        check_known("in reset with clocks running");
        #2 rst_n = 1'b1;

        // every cycle through one conversion and beyond
        repeat (3) @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        repeat (40) begin
            @(negedge clk);
            check_known($sformatf("at %0t after reset", $time));
        end

        // reset again in the middle of a conversion
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        repeat (8) @(posedge clk);
        #3 rst_n = 1'b0;
        #1 check_known("reset during a conversion");
        #20 rst_n = 1'b1;
        repeat (10) begin
            @(negedge clk);
            check_known($sformatf("at %0t after the second reset", $time));
        end

        $display("reset_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
