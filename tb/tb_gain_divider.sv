// Self-checking testbench of the pump code rule icp = clamp(round(G*N/delta), 1, 63).
`timescale 1ns/1ps
module tb_gain_divider;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic abort = 1'b0;
    logic start_product = 1'b0, start_divide = 1'b0;
    logic [15:0] gain = '0;
    logic [20:0] ratio = '0;
    logic signed [11:0] delta = '0;
    logic busy, done;
    logic [5:0] code;
    int seed = 21;

    `include "check.svh"

    gain_divider dut (.*);

    always #10 clk = ~clk;

    // the rule as the model states it, in integers
    function automatic int rule(input longint g, input longint n, input longint d);
        longint q;
        if (d <= 0) return 63;
        q = (g * n + d * 32768) / (d * 65536);
        if (q < 1) return 1;
        if (q > 63) return 63;
        return int'(q);
    endfunction

    task automatic measure(input int g, input int n, input int d, output int result);
        @(posedge clk);
        #1 gain = 16'(g); ratio = 21'(n); start_product = 1'b1;
        @(posedge clk);
        #1 start_product = 1'b0;
        while (busy) @(posedge clk);
        #1 delta = 12'(d); start_divide = 1'b1;
        @(posedge clk);
        #1 start_divide = 1'b0;
        while (!done) @(posedge clk);
        #1 result = code;
    endtask

    task automatic compare(input int g, input int n, input int d, input string what);
        int result;
        measure(g, n, d, result);
        check(result == rule(g, n, d), $sformatf("%s: G %0d N %0d/65536 delta %0d gives %0d, rule %0d",
                                                 what, g, n, d, result, rule(g, n, d)));
    endtask

    initial begin
        int wrong, result, g, n, d;

        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // KNOWN ANSWERS
        // plan: 50 uA at code 32 into 300 MHz/V at 19.2, 64-cycle counts: delta 172.8, G 288
        compare(288, 1258291, 173, "plan at 19.2");
        measure(288, 1258291, 173, result);
        check(result == 32, $sformatf("plan gives code 32, got %0d", result));
        measure(288, 1258291, 346, result);
        check(result == 16, $sformatf("twice the ring gain halves the code, got %0d", result));
        measure(288, 655360, 173, result);
        check(result == 17, $sformatf("N = 10 gives 16.6 rounded to 17, got %0d", result));
        measure(100, 65536 * 10, 8, result);
        check(result == 63, "125 clamps to 63");
        measure(1, 65536 * 10, 100, result);
        check(result == 1, "0.1 clamps to 1");
        measure(288, 1258291, 0, result);
        check(result == 63, "no count difference gives 63");
        measure(288, 1258291, -40, result);
        check(result == 63, "a negative count difference gives 63");

        // ROUNDING AT HALF, BOTH SIDES
        measure(5, 65536 * 10, 4, result);
        check(result == 13, $sformatf("12.5 rounds up to 13, got %0d", result));
        measure(5, 65536 * 10 - 1, 4, result);
        check(result == 12, $sformatf("just under 12.5 rounds to 12, got %0d", result));

        // RANDOM WORDS AGAINST THE RULE
        wrong = 0;
        for (int i = 0; i < 2000; i++) begin
            g = $urandom(seed) % 65536;
            n = 655360 + $urandom(seed) % (1258291 - 655360 + 1);
            d = 1 + $urandom(seed) % 2047;
            seed++;
            measure(g, n, d, result);
            if (result != rule(g, n, d)) wrong++;
        end
        check(wrong == 0, $sformatf("%0d of 2000 random cases differ from the rule", wrong));

        // ABORT IN THE MIDDLE
        @(posedge clk);
        #1 gain = 16'd288; ratio = 21'd1258291; start_product = 1'b1;
        @(posedge clk);
        #1 start_product = 1'b0; abort = 1'b1;
        @(posedge clk);
        #1 abort = 1'b0;
        check(!busy, "abort returns to idle");
        compare(288, 1258291, 120, "after an abort");

        finish_report();
    end
endmodule
