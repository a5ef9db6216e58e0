// Self-checking testbench of lock detection in fractional lock, across slips and off frequency.
`timescale 1ns/1ps
`include "analog_model.svh"
module tb_lock_detect;
    `include "check.svh"
    `include "logic_top.svh"

    localparam logic [3:0] S_PRECHARGE = 4'd2, S_LOCKED = 4'd7;
    localparam int WINDOW = 64;

    // runs for a number of reference cycles and counts what the detector did
    task automatic watch(input int cycles, output int unlocked, output int researches);
        unlocked = 0;
        researches = 0;
        for (int i = 0; i < cycles; i++) begin
            @(posedge ref_clk);
            if (!locked) unlocked++;
            if (dut.state_code == S_PRECHARGE) researches++;
        end
    endtask

    task automatic clear_lock_lost;
        write_register(STATUS, 32'h0000_0002);
        check(!lock_lost, "lock_lost clears on a write of one");
    endtask

    task automatic relock(input string what);
        int cycles;
        for (int i = 0; i < 10 && locked; i++) @(posedge ref_clk);
        check(!locked, {what, ": lock not dropped for the search"});
        wait_locked(3000, cycles);
        check(cycles >= 0, {what, ": no lock"});
        repeat (100) @(posedge ref_clk);
        clear_lock_lost();
    endtask

    // one slip of the given size; lock must be lost, come back, and no search follow
    task automatic single_slip(input int cycles, input string what);
        int unlocked, researches, returned;
        core.slip(cycles);
        watch(40, unlocked, researches);
        check(lock_lost && unlocked > 0, {what, ": slip not seen"});
        returned = 0;
        for (int i = 0; i < 200 && !returned; i++) begin
            @(posedge ref_clk);
            if (locked) returned = 1;
        end
        check(returned, {what, ": lock does not return after one slip"});
        watch(300, unlocked, researches);
        check(researches == 0 && unlocked == 0, {what, ": a single slip led to a search or a second loss"});
        clear_lock_lost();
        // let the memory of this slip run out
        repeat (1100) @(posedge ref_clk);
    endtask

    initial begin
        int cycles, unlocked, researches, windows;
        bit research_seen;

        start_logic();
        write_register(CTRL, RUN);
        wait_locked(2000, cycles);
        check(cycles >= 0, "first lock at N = 19.2");

        // FRACTIONAL LOCK FOR 1000 WINDOWS
        // The divider edges fall on both sides of the reference edges, so a count taken
        // between reference edges differs from the window by one, either way.
        windows = 1000;
        watch(windows * WINDOW, unlocked, researches);
        $display("fractional lock, N = 19.2: %0d windows, %0d cycles unlocked, lock_lost %b",
                 windows, unlocked, lock_lost);
        check(unlocked == 0 && !lock_lost && researches == 0, "fractional lock held for 1000 windows");

        set_ratio(10, 32112);
        relock("N = 10.49");
        watch(200 * WINDOW, unlocked, researches);
        $display("fractional lock, N = 10.49: 200 windows, %0d cycles unlocked, lock_lost %b, band %0d",
                 unlocked, lock_lost, band);
        check(unlocked == 0 && !lock_lost, "fractional lock held at N = 10.49");

        // SINGLE SLIPS, BOTH WAYS
        single_slip(2, "slip of two cycles, divider behind");
        single_slip(-2, "slip of two cycles, divider ahead");
        single_slip(3, "slip of three cycles, divider behind");

        // A SLIP OF TWO THAT THE LOOP HALF WINS BACK
        // The pump wins one period back within a few cycles, so the divider is two
        // edges behind for only a short time.
        core.slip(2);
        repeat (7) @(posedge ref_clk);
        core.slip(-1);
        watch(300, unlocked, researches);
        check(lock_lost && unlocked > 0, "a slip of two held for seven cycles is seen");
        check(researches == 0 && locked, "lock returns after the short slip");
        clear_lock_lost();
        repeat (1100) @(posedge ref_clk);

        // BASELINE TAKEN WITH THE EDGES JUST BEHIND, SLIP WITH THEM JUST AHEAD
        // A count sampled on the rising reference edge would gain an edge from the
        // 4 ns move, and a slip of two behind would then read as one.
        core.dither = 0.2;
        core.closure_phase = 2.0;
        write_register(CTRL, RUN | 32'h4);
        relock("edges 2 ns behind at closure");
        core.phase = -2.0;
        watch(100, unlocked, researches);
        check(unlocked == 0, "a move of 4 ns within the cycle keeps lock");
        core.slip(2);
        repeat (7) @(posedge ref_clk);
        core.slip(-1);
        watch(300, unlocked, researches);
        check(lock_lost, "slip of two seen after the edges moved across the reference edge");
        clear_lock_lost();
        core.dither = 1.6;
        core.closure_phase = 0.0;
        repeat (1100) @(posedge ref_clk);

        // OPPOSITE SLIPS CLOSE TOGETHER DO NOT SEARCH
        core.slip(2);
        watch(300, unlocked, researches);
        core.slip(-2);
        watch(600, unlocked, researches);
        check(researches == 0 && locked, "opposite slips within 1024 cycles keep the band");
        clear_lock_lost();
        repeat (1100) @(posedge ref_clk);

        // TWO SLIPS THE SAME WAY WITHIN 1024 CYCLES SEARCH AGAIN, BOTH DIRECTIONS
        for (int direction = -1; direction <= 1; direction += 2) begin
            core.slip(2 * direction);
            watch(300, unlocked, researches);
            check(researches == 0, "no search after the first slip");
            core.slip(2 * direction);
            research_seen = 0;
            for (int i = 0; i < 40; i++) begin
                @(posedge ref_clk);
                if (dut.state_code == S_PRECHARGE) research_seen = 1;
                if (research_seen) check(!locked, "locked stays low on the second slip");
            end
            check(research_seen, $sformatf("second slip the same way (%0d) searches again", direction));
            check(lock_lost, "lock_lost after the slips");
            relock("after the search");
        end

        // RING HELD 1 % SLOW WITH VCTRL AT THE EDGE OF THE WINDOW
        // The ring no longer tunes, so the loop slips a cycle about every 100 cycles.
        core.kvco = 1e-4;
        core.scale = 0.99;
        research_seen = 0;
        for (cycles = 0; cycles < 1500 && !research_seen; cycles++) begin
            @(posedge ref_clk);
            if (dut.state_code == S_PRECHARGE) research_seen = 1;
        end
        $display("ring 1 %% slow: search after %0d cycles", cycles);
        check(research_seen, "a ring 1 % slow at the window edge is searched again");
        check(lock_lost, "lock_lost set for the ring 1 % slow");
        core.kvco = 0.31;
        core.scale = 1.0;
        relock("after the ring 1 % slow");

        finish_report();
    end
endmodule
