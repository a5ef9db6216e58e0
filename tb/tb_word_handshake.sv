// Self-checking testbench of the load handshake between the reference and divider clocks.
`timescale 1ns/1ps
module tb_word_handshake;
    localparam int WIDTH = 16;

    logic source_clk = 1'b0;
    logic destination_clk = 1'b0;
    logic source_rst_n = 1'b0;
    logic destination_rst_n = 1'b0;
    logic [WIDTH-1:0] source_word = 16'h1234;
    logic bypass = 1'b0;
    logic [WIDTH-1:0] held;
    logic [WIDTH-1:0] destination_word;
    logic loaded;

    real source_half = 10.0;
    real destination_half = 8.7;
    bit destination_running = 1'b1;
    int seed = 7;

    `include "check.svh"

    word_handshake #(.WIDTH(WIDTH), .RESET_VALUE(16'h0000)) dut (.*);

    always #(source_half) source_clk = ~source_clk;
    always #(destination_half) if (destination_running) destination_clk = ~destination_clk;

    // MONITORS
    // The word on offer must not move between request and acknowledge, and every
    // word the destination takes must be one that was on offer.
    bit torn = 1'b0, moved = 1'b0;
    bit requested = 1'b0;
    logic [WIDTH-1:0] offered;

    always @(posedge source_clk) begin
        #1;
        if (requested && dut.request && held != offered) moved = 1'b1;
        requested = dut.request;
        offered = held;
    end

    always @(posedge destination_clk) if (loaded && destination_word != held) torn = 1'b1;

    task automatic settle_and_compare(input string what);
        repeat (12) @(posedge source_clk);
        repeat (12) @(posedge destination_clk);
        check(destination_word == source_word,
              $sformatf("%s: destination %h, source %h", what, destination_word, source_word));
    endtask

    task automatic random_traffic(input int words, input int spacing, input string what);
        int loads;
        loads = 0;
        for (int i = 0; i < words; i++) begin
            @(posedge source_clk);
            #1 source_word = 16'($urandom(seed));
            seed++;
            repeat ($urandom(seed) % spacing) begin
                @(posedge source_clk);
                if (loaded) loads++;
            end
        end
        settle_and_compare(what);
        check(!torn && !moved, {what, ": word changed during a transfer"});
    endtask

    initial begin
        repeat (3) @(posedge source_clk);
        source_rst_n = 1'b1;
        repeat (3) @(posedge destination_clk);
        destination_rst_n = 1'b1;
        settle_and_compare("first word");

        // WORDS FASTER THAN THE HANDSHAKE, AND SLOWER
        random_traffic(200, 3, "destination faster, busy source");
        random_traffic(100, 30, "destination faster, idle source");
        destination_half = 31.0;
        random_traffic(200, 3, "destination slower, busy source");
        random_traffic(50, 60, "destination slower, idle source");

        // DESTINATION STOPPED AND HELD: THE SOURCE NEVER WAITS
        destination_half = 8.7;
        @(posedge destination_clk);
        destination_running = 1'b0;
        bypass = 1'b1;
        destination_rst_n = 1'b0;
        for (int i = 0; i < 20; i++) begin
            @(posedge source_clk);
            #1 source_word = 16'h0100 + 16'(i);
            @(posedge source_clk);
            #1 check(held == source_word && !dut.request, "held follows the source while bypassed");
        end
        check(destination_word == held, "held destination reads the source word");

        // release: the clock returns, its first edges see reset, then the source lets go
        destination_running = 1'b1;
        repeat (2) @(posedge destination_clk);
        destination_rst_n = 1'b1;
        @(posedge source_clk);
        #1 bypass = 1'b0;
        check(destination_word == source_word, "released destination holds the last word");
        random_traffic(50, 10, "after release");

        // A STOP IN THE MIDDLE OF A TRANSFER
        @(posedge source_clk);
        #1 source_word = 16'hBEEF;
        @(posedge source_clk);
        destination_running = 1'b0;
        #1 bypass = 1'b1;
        destination_rst_n = 1'b0;
        repeat (6) @(posedge source_clk);
        check(!dut.request, "request dropped when the destination stops");
        #1 source_word = 16'hCAFE;
        @(posedge source_clk);
        destination_running = 1'b1;
        repeat (2) @(posedge destination_clk);
        destination_rst_n = 1'b1;
        @(posedge source_clk);
        #1 bypass = 1'b0;
        settle_and_compare("stop in the middle of a transfer");

        finish_report();
    end
endmodule
