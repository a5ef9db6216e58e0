// Self-checking testbench of the fractional modulator.
`timescale 1ns/1ps
module tb_frac_modulator;
    localparam int RUN = 20000;
    localparam real UNIT = 262144.0;  // 2^18

    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic signed [15:0] fraction;
    logic signed [2:0] y;
    logic signed [20:0] excess;

    int seed = 7;
    `include "check.svh"

    frac_modulator dut (.div(div), .rst_n(rst_n), .fraction(fraction), .y(y), .excess(excess));

    always #5 div = ~div;


    // RUN ONE FRACTION
    // s is the running sum of y - u and its own sum is the second-order state,
    // so both must stay inside the bounds of a second-order rounding modulator.
    task automatic run_fraction(input int value);
        longint sum_y, s, s_sum, s_peak, s_sum_peak;
        int y_low, y_high, levels;
        bit unknown;
        bit [4:0] seen;
        real alpha, mean;

        fraction = 16'(value);
        alpha = value / 65536.0;
        @(posedge div);
        #1 rst_n = 1'b0;
        repeat (3) @(posedge div);

        sum_y = 0;
        s = 0;
        s_sum = 0;
        s_peak = 0;
        s_sum_peak = 0;
        y_low = 0;
        y_high = 0;
        unknown = 1'b0;
        seen = '0;

        // SAMPLE BEFORE EACH EDGE
        // The sample taken during the last reset cycle is the period in flight.
        @(negedge div);
        for (int n = 0; n < RUN; n++) begin
            if ($isunknown(y) || $isunknown(excess)) unknown = 1'b1;
            sum_y += y;
            s += excess;
            s_sum += s;
            if ((s < 0 ? -s : s) > s_peak) s_peak = s < 0 ? -s : s;
            if ((s_sum < 0 ? -s_sum : s_sum) > s_sum_peak) s_sum_peak = s_sum < 0 ? -s_sum : s_sum;
            if (y < y_low) y_low = y;
            if (y > y_high) y_high = y;
            if (y >= -2 && y <= 2) seen[y + 2] = 1'b1;
            @(posedge div);
            #1 rst_n = 1'b1;
            @(negedge div);
        end

        mean = sum_y / real'(RUN);
        levels = $countones(seen);
        $display("fraction %6d  alpha %9.6f  mean %9.6f  y %0d..%0d  |s| max %.4f  |sum s| max %.4f",
                 value, alpha, mean, y_low, y_high, s_peak / UNIT, s_sum_peak / UNIT);
        check(!unknown, $sformatf("unknown output at fraction %0d", value));
        check(y_low >= -2 && y_high <= 2, $sformatf("y out of -2..2 at fraction %0d", value));
        check((mean - alpha) < 2.0 / RUN && (alpha - mean) < 2.0 / RUN,
              $sformatf("mean %f against alpha %f", mean, alpha));
        check(s_peak < 262144, $sformatf("|s| reached %f at fraction %0d", s_peak / UNIT, value));
        check(s_sum_peak <= 131073, $sformatf("second-order state reached %f at fraction %0d", s_sum_peak / UNIT, value));
        check(levels >= 3, $sformatf("only %0d levels used at fraction %0d", levels, value));
    endtask

    // RANDOM FRACTION EVERY CYCLE
    task automatic run_random;
        longint s, s_peak;
        int y_low, y_high;

        @(posedge div);
        #1 rst_n = 1'b0;
        fraction = '0;
        repeat (3) @(posedge div);
        s = 0;
        s_peak = 0;
        y_low = 0;
        y_high = 0;
        @(negedge div);
        for (int n = 0; n < RUN; n++) begin
            s += excess;
            if ((s < 0 ? -s : s) > s_peak) s_peak = s < 0 ? -s : s;
            if (y < y_low) y_low = y;
            if (y > y_high) y_high = y;
            @(posedge div);
            #1 rst_n = 1'b1;
            fraction = 16'($random(seed));
            @(negedge div);
        end
        $display("random fraction  y %0d..%0d  |s| max %.4f", y_low, y_high, s_peak / UNIT);
        check(y_low >= -2 && y_high <= 2, "y out of -2..2 with random fraction");
        check(s_peak < 262144, "|s| reached one period with random fraction");
    endtask

    initial begin
        fraction = '0;

        run_fraction(-32768);
        run_fraction(-20000);
        run_fraction(-1);
        run_fraction(0);
        run_fraction(1);
        run_fraction(13107);
        run_fraction(21845);
        run_fraction(32767);
        run_random();

        finish_report();
    end
endmodule
