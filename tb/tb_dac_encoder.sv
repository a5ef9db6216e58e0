// Self-checking testbench of the DAC encoder.
`timescale 1ns/1ps
module tb_dac_encoder;
    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic cancel_en = 1'b0;
    logic signed [6:0] c = '0;
    logic [6:0] code;
    logic sign;

    int seed = 5;
    `include "check.svh"

    dac_encoder dut (.div(div), .rst_n(rst_n), .cancel_en(cancel_en), .c(c), .code(code), .sign(sign));

    always #5 div = ~div;


    function automatic int weight(input logic [6:0] cells);
        return 8 * $countones(cells[3:0]) + 4 * cells[4] + 2 * cells[5] + cells[6];
    endfunction

    // APPLY ONE CODE
    // Returns the index of the first unary cell that the code switched on, or -1.
    task automatic apply(input int value, output int first_cell);
        c = 7'(value);
        @(posedge div);
        #1;
        first_cell = -1;
        for (int i = 0; i < 4; i++)
            if (code[i] && !code[(i + 3) % 4]) first_cell = i;
        if (code[3:0] == 4'hF) first_cell = -2;
    endtask

    initial begin
        int expected, first_cell, next_cell, units, value;
        int uses [4];
        int low, high;
        bit sum_ok, sign_ok, rotate_ok, contiguous_ok, balance_ok, unknown;

        // RESET
        repeat (2) @(posedge div);
        #1;
        check(code == '0 && sign == 1'b0, "reset value");
        rst_n = 1'b1;
        cancel_en = 1'b1;

        // EVERY LEGAL CODE, RANDOM ORDER
        // With data-weighted averaging each run starts at the cell after the last
        // one used, and no cell is used more than once ahead of another.
        sum_ok = 1'b1;
        sign_ok = 1'b1;
        rotate_ok = 1'b1;
        contiguous_ok = 1'b1;
        balance_ok = 1'b1;
        unknown = 1'b0;
        next_cell = 0;
        for (int i = 0; i < 4; i++) uses[i] = 0;
        for (int n = 0; n < 4000; n++) begin
            value = (n < 79) ? n - 39 : ($random(seed) % 40);
            apply(value, first_cell);
            expected = value < 0 ? -value : value;
            units = expected / 8;
            if ($isunknown(code) || $isunknown(sign)) unknown = 1'b1;
            if (weight(code) != expected) sum_ok = 1'b0;
            if (sign != (value < 0)) sign_ok = 1'b0;
            if ($countones(code[3:0]) != units) sum_ok = 1'b0;
            if (units > 0 && units < 4 && first_cell != next_cell) rotate_ok = 1'b0;
            if (units > 0 && units < 4 && first_cell < 0) contiguous_ok = 1'b0;
            for (int i = 0; i < 4; i++) uses[i] += code[i];
            low = uses[0];
            high = uses[0];
            for (int i = 1; i < 4; i++) begin
                if (uses[i] < low) low = uses[i];
                if (uses[i] > high) high = uses[i];
            end
            if (high - low > 1) balance_ok = 1'b0;
            next_cell = (next_cell + units) % 4;
        end
        check(!unknown, "unknown output");
        check(sum_ok, "cells do not add up to |c|");
        check(sign_ok, "sign differs from c < 0");
        check(rotate_ok, "unary run does not start after the last cell used");
        check(contiguous_ok, "unary cells not contiguous");
        check(balance_ok, "unary cell use differs by more than one");
        $display("unary cell use %0d %0d %0d %0d", uses[0], uses[1], uses[2], uses[3]);

        // CLIP BEYOND THE DAC REACH
        apply(50, first_cell);
        check(weight(code) == 39 && sign == 1'b0, "+50 not clipped to 39");
        apply(-64, first_cell);
        check(weight(code) == 39 && sign == 1'b1, "-64 not clipped to 39");

        // CANCELLATION OFF
        cancel_en = 1'b0;
        sum_ok = 1'b1;
        for (int n = 0; n < 200; n++) begin
            apply($random(seed) % 40, first_cell);
            if (code != '0 || sign != 1'b0) sum_ok = 1'b0;
        end
        check(sum_ok, "cancel_en = 0 does not force code 0");

        finish_report();
    end
endmodule
