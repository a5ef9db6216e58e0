// Loop controls of the whole logic at every reference edge through a cold start and a wake, for the closure run.
`timescale 1ns/1ps
`include "analog_model.svh"
module closure_schedule;
    `include "check.svh"
    `include "logic_top.svh"

    localparam logic [3:0] S_STANDBY = 4'd9;

    int edge_count = 0;
    bit recording = 1'b0;

    // The outputs are registered on the edge, so they are read just after it.
    always @(posedge ref_clk) begin
        edge_count++;
        #0.001;
        if (recording)
            $display("edge %0d state %0d pfd_en %b pre %b div_rst %b tap %0d", edge_count, dut.state_code,
                     pfd_en, pre, div_rst, tap);
    end

    initial begin
        int cycles;
        start_logic();
        recording = 1'b1;

        // COLD START
        write_register(CTRL, RUN);
        wait_locked(2000, cycles);
        check(cycles >= 0, "lock after the cold start");
        $display("mark locked");

        // STANDBY AND WAKE
        write_register(CTRL, RUN | 32'h2);
        wait_state(S_STANDBY, 2000, cycles);
        check(cycles >= 0, "standby reached");
        repeat (40) @(posedge ref_clk);
        $display("mark wake");
        write_register(CTRL, RUN);
        wait_locked(1000, cycles);
        check(cycles >= 0, "lock after the wake");
        $display("mark locked");
        finish_report();
    end
endmodule
