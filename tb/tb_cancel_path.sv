// Self-checking testbench of the divider-clock logic against the loop timing diagram.
`timescale 1ns/1ps
module tb_cancel_path;
    localparam int RUN = 12000;
    localparam longint LSB = 8192;  // one code LSB in units of 2^-13

    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] n_int = 5'd16;
    logic [15:0] fraction = '0;
    logic cancel_en = 1'b1;
    logic [4:0] p;
    logic [6:0] code;
    logic sign;

    `include "check.svh"
    int recorded [32];  // first ratios of the last channel

    cancel_path dut (
        .div(div), .rst_n(rst_n), .n_int(n_int), .fraction(fraction), .cancel_en(cancel_en),
        .p(p), .code(code), .sign(sign)
    );

    always #5 div = ~div;


    function automatic int signed_code(input logic [6:0] cells, input logic negative);
        int magnitude;
        magnitude = 8 * $countones(cells[3:0]) + 4 * cells[4] + 2 * cells[5] + cells[6];
        return negative ? -magnitude : magnitude;
    endfunction

    task automatic reset_logic;
        @(posedge div);
        #1 rst_n = 1'b0;
        repeat (3) @(posedge div);
        #1 rst_n = 1'b1;
    endtask

    // ONE CHANNEL
    // After rising edge k the outputs hold p for period k + 1 and the code for
    // edge k + 1. The check rebuilds s from the ratios the divider would latch and
    // the modulator input, so a one-period slip shows up as |c - 32s| near 32 LSB.
    task automatic run_channel(input int integer_part, input int value, input int cycles);
        longint s, d, sum_1, sum_2, sum_3, d_peak, excess_total;
        longint u_next;
        int y_next;
        int ratio_low, ratio_high, code_value;
        bit unknown, third_ok, ratio_ok;
        real alpha, mean;

        n_int = 5'(integer_part);
        fraction = 16'(value);
        alpha = $signed(16'(value)) / 65536.0;

        @(posedge div);
        #1 rst_n = 1'b0;
        repeat (2) @(posedge div);

        // last reset edge
        @(negedge div);
        u_next = dut.modulator.u;
        @(posedge div);
        #1 rst_n = 1'b1;
        check(p == 5'(integer_part) && code == '0 && sign == 1'b0,
              $sformatf("reset outputs at n_int %0d", integer_part));

        s = 0;
        sum_1 = 0;
        sum_2 = 0;
        sum_3 = 0;
        d_peak = 0;
        excess_total = 0;
        ratio_low = 99;
        ratio_high = 0;
        unknown = 1'b0;
        third_ok = 1'b1;
        ratio_ok = 1'b1;
        s = (p - integer_part) * 64'sd262144 - u_next;

        for (int k = 0; k < cycles; k++) begin
            @(negedge div);
            u_next = dut.modulator.u;
            y_next = dut.modulator.y;
            @(posedge div);
            #1;
            if ($isunknown(p) || $isunknown(code) || $isunknown(sign)) unknown = 1'b1;
            if (k < 32) recorded[k] = p;

            // code for edge k + 1 against s[k + 1]
            code_value = signed_code(code, sign);
            d = code_value * LSB - s;
            if ((d < 0 ? -d : d) > d_peak) d_peak = d < 0 ? -d : d;
            sum_1 += d;
            sum_2 += sum_1;
            sum_3 += sum_2;
            if (sum_3 > 0 || sum_3 <= -LSB) third_ok = 1'b0;

            // ratio for period k + 1
            if (p < ratio_low) ratio_low = p;
            if (p > ratio_high) ratio_high = p;
            if (p != integer_part + y_next) ratio_ok = 1'b0;
            excess_total += p - integer_part;
            s += (p - integer_part) * 64'sd262144 - u_next;
        end
        mean = excess_total / real'(cycles);

        $display("n_int %2d fraction %6d  p %0d..%0d  mean offset %9.6f  |c - 32s| max %.3f LSB",
                 integer_part, value, ratio_low, ratio_high, mean, d_peak / real'(LSB));
        check(!unknown, "unknown output after reset");
        if (integer_part < 10 || integer_part > 19) return;
        check(d_peak < 4 * LSB, $sformatf("code misaligned with s at n_int %0d fraction %0d", integer_part, value));
        check(third_ok, $sformatf("code error not third-order shaped at fraction %0d", value));
        check(mean - alpha < 2.0 / cycles && alpha - mean < 2.0 / cycles,
              $sformatf("mean ratio offset %f against %f", mean, alpha));
        check(ratio_ok, "p differs from n_int + y");
        check(ratio_low >= integer_part - 2 && ratio_high <= integer_part + 2 && ratio_low >= 8,
              $sformatf("p out of range at n_int %0d", integer_part));
    endtask

    initial begin
        int first [32];
        int value;
        bit all_zero, same;

        // CHANNELS
        run_channel(10, -32768, RUN);
        run_channel(19, 32767, RUN);
        run_channel(16, 13107, RUN);
        run_channel(12, 0, RUN);

        // RESET REPEATS THE SEQUENCE
        run_channel(14, 4321, 200);
        for (int i = 0; i < 32; i++) first[i] = recorded[i];
        run_channel(14, 4321, 200);
        same = 1'b1;
        for (int i = 0; i < 32; i++) if (first[i] != recorded[i]) same = 1'b0;
        check(same, "sequence after reset differs");

        // DIVIDER RANGE CLIP
        // Out-of-range settings break cancellation, so only the clip is checked.
        run_channel(31, 26214, 400);
        same = 1'b1;
        for (int i = 0; i < 32; i++) if (recorded[i] > 31 || recorded[i] < 29) same = 1'b0;
        check(same, "clip at 31");
        run_channel(6, -26214, 400);
        same = 1'b1;
        for (int i = 0; i < 32; i++) if (recorded[i] != 8) same = 1'b0;
        check(same, "clip at 8");

        // CANCELLATION OFF AND BACK ON
        // The requantizer keeps running while the code is held at zero, so the
        // first code after re-enabling is already aligned.
        reset_logic();
        n_int = 5'd16;
        fraction = 16'd9000;
        cancel_en = 1'b0;
        all_zero = 1'b1;
        repeat (500) begin
            @(posedge div);
            #1 if (code != '0 || sign != 1'b0) all_zero = 1'b0;
        end
        check(all_zero, "cancel_en = 0 does not force code 0");
        @(negedge div);
        value = dut.c;
        cancel_en = 1'b1;
        @(posedge div);
        #1 check(signed_code(code, sign) == value, "first code after cancel_en rises");

        finish_report();
    end
endmodule
