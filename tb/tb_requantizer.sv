// Self-checking testbench of the requantizer driven by the fractional modulator.
`timescale 1ns/1ps
module tb_requantizer;
    localparam int RUN = 20000;
    localparam longint LSB = 8192;  // one code LSB in units of 2^-13

    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic signed [15:0] fraction;
    logic signed [2:0] y;
    logic signed [20:0] excess;
    logic signed [6:0] c;

    int seed = 11;
    `include "check.svh"

    frac_modulator modulator (.div(div), .rst_n(rst_n), .fraction(fraction), .y(y), .excess(excess));
    requantizer dut (.div(div), .rst_n(rst_n), .excess(excess), .c(c));

    always #5 div = ~div;


    // RUN ONE CASE
    // d = c - 32*s is -(1 - z^-1)^3 e with e in [0, 1), so its first, second and
    // third running sums must stay inside (-2, 2), (-1, 1) and (-1, 0].
    task automatic run_case(input int value, input bit random_fraction);
        longint s_model, d, sum_1, sum_2, sum_3;
        longint d_peak, sum_1_peak, sum_2_peak, sum_3_low, sum_3_high;
        int c_peak;
        bit unknown, mismatch;
        string name;

        if (random_fraction) name = "random";
        else name = $sformatf("%0d", value);
        @(posedge div);
        #1 rst_n = 1'b0;
        fraction = 16'(value);
        repeat (3) @(posedge div);

        s_model = 0;
        sum_1 = 0;
        sum_2 = 0;
        sum_3 = 0;
        d_peak = 0;
        sum_1_peak = 0;
        sum_2_peak = 0;
        sum_3_low = 0;
        sum_3_high = 0;
        c_peak = 0;
        unknown = 1'b0;
        mismatch = 1'b0;

        // The accumulator loads the period in flight at the last reset edge.
        @(negedge div);
        s_model = excess;
        @(posedge div);
        #1 rst_n = 1'b1;

        for (int n = 0; n < RUN; n++) begin
            @(negedge div);
            if ($isunknown(c)) unknown = 1'b1;
            if (dut.s != s_model) mismatch = 1'b1;
            d = c * LSB - s_model;
            sum_1 += d;
            sum_2 += sum_1;
            sum_3 += sum_2;
            if ((c < 0 ? -c : c) > c_peak) c_peak = c < 0 ? -c : c;
            if ((d < 0 ? -d : d) > d_peak) d_peak = d < 0 ? -d : d;
            if ((sum_1 < 0 ? -sum_1 : sum_1) > sum_1_peak) sum_1_peak = sum_1 < 0 ? -sum_1 : sum_1;
            if ((sum_2 < 0 ? -sum_2 : sum_2) > sum_2_peak) sum_2_peak = sum_2 < 0 ? -sum_2 : sum_2;
            if (sum_3 < sum_3_low) sum_3_low = sum_3;
            if (sum_3 > sum_3_high) sum_3_high = sum_3;
            s_model += excess;
            @(posedge div);
            if (random_fraction) #1 fraction = 16'($random(seed));
        end

        $display("fraction %-7s  |c| max %0d  |c - 32s| max %.3f  sums %.3f %.3f [%.3f, %.3f] LSB",
                 name, c_peak, d_peak / real'(LSB), sum_1_peak / real'(LSB), sum_2_peak / real'(LSB),
                 sum_3_low / real'(LSB), sum_3_high / real'(LSB));
        check(!unknown, {"unknown code at fraction ", name});
        check(!mismatch, {"s does not follow s + y - u at fraction ", name});
        check(c_peak <= 36, $sformatf("|c| reached %0d at fraction %s", c_peak, name));
        check(d_peak < 4 * LSB, {"|c - 32s| reached 4 LSB at fraction ", name});
        check(sum_1_peak < 2 * LSB && sum_2_peak < LSB, {"first or second sum out of bounds at fraction ", name});
        check(sum_3_low > -LSB && sum_3_high <= 0, {"third sum out of (-1, 0] at fraction ", name});
    endtask

    initial begin
        fraction = '0;

        run_case(-32768, 1'b0);
        run_case(-9999, 1'b0);
        run_case(0, 1'b0);
        run_case(13107, 1'b0);
        run_case(32767, 1'b0);
        run_case(0, 1'b1);

        finish_report();
    end
endmodule
