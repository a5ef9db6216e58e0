// Self-checking testbench of the cosimulation wrapper.
`timescale 1ps/1ps
module tb_loop_cosim;
    localparam int PERIOD = 20000;

    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic div_pin = 1'b0;  // div as the wrapper sees it, through the unknown band
    logic [0:12] out;
    logic [12:0] word;  // out in [12:0] order

    logic reference_rst_n = 1'b0;
    logic [4:0] p;
    logic [6:0] code;
    logic sign;
    logic sample;

    `include "check.svh"

    loop_cosim #(.N_INT(19), .FRACTION(13107), .CANCEL_EN(1)) dut (
        .in({div_pin, rst_n}), .residue(1'b0), .out(out), .sample(sample)
    );

    always_comb for (int i = 0; i < 13; i++) word[i] = out[i];

    cancel_path reference (
        .div(div), .rst_n(reference_rst_n), .n_int(5'd19), .fraction(16'd13107), .cancel_en(1'b1),
        .p(p), .code(code), .sign(sign)
    );


    // Every edge of div reaches the wrapper through an unknown level, as from adc_bridge.
    always @(div) begin
        div_pin = 1'bx;
        #5 div_pin = div;
    end

    initial begin
        logic [12:0] previous;
        bit matched, held;

        // RESET WORD BEFORE ANY EDGE
        // rst_n rises before div moves, as when the divider leaves its own reset.
        #1000 rst_n = 1'b1;
        #1000 check(word == {8'b0, 5'd19}, "reset word before the first div edge");

        // FIRST EDGE RESETS THE LOGIC
        // The reference instance is reset on the same edge.
        div = 1'b1;
        #(PERIOD / 2) div = 1'b0;
        reference_rst_n = 1'b1;
        #(PERIOD / 2);

        // DELAY AND BIT ORDER
        matched = 1'b1;
        held = 1'b1;
        for (int k = 0; k < 2000; k++) begin
            previous = word;
            div = 1'b1;
            #100 if (word != previous) held = 1'b0;
            #110 if (word != {sign, code, p}) matched = 1'b0;
            if ($isunknown(word)) matched = 1'b0;
            #(PERIOD / 2 - 210) div = 1'b0;
            #(PERIOD / 2);
        end
        check(held, "output moved within 100 ps of the div edge");
        check(matched, "output differs from {sign, code, p} 210 ps after the edge");

        // RESET AGAIN WHILE RUNNING
        rst_n = 1'b0;
        #200 check(word == {8'b0, 5'd19}, "reset word while rst_n is low");

        finish_report();
    end
endmodule
