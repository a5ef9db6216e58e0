// Self-checking testbench of start-up, band search, gain measurement, standby and re-search.
`timescale 1ns/1ps
`include "analog_model.svh"
module tb_sequencer;
    `include "check.svh"
    `include "logic_top.svh"

    localparam logic [3:0] S_PRECHARGE = 4'd2, S_SEARCH = 4'd3, S_GAIN = 4'd4, S_CLOSE = 4'd5;
    localparam logic [3:0] S_CLOSED = 4'd6, S_LOCKED = 4'd7, S_TAP_SEARCH = 4'd8, S_STANDBY = 4'd9;
    localparam logic [3:0] S_ARM = 4'd11;

    // The PFD must run for the reference edge that releases the divider, so pfd_en rises one edge ahead.
    task automatic check_closure(input string what, output int cycles);
        wait_state(S_ARM, 1000, cycles);
        check(cycles >= 0 && pfd_en && !pre && div_rst, {what, ": PFD running with the divider held"});
        @(posedge ref_clk);
        #1 check(dut.state_code == S_CLOSED && pfd_en && !pre && !div_rst, {what, ": divider released one edge later"});
    endtask

    function automatic int nearest_band(input real target);
        int best;
        real distance, best_distance;
        best = 0;
        best_distance = 1e30;
        for (int b = 0; b < 64; b++) begin
            distance = core.frequency(b, 0.6) - target;
            if (distance < 0) distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best = b;
            end
        end
        return best;
    endfunction

    function automatic real expected_icp(input int band_code, input real ratio, input int gain);
        real delta;
        delta = (core.frequency(band_code, core.tap_voltage(255)) - core.frequency(band_code, core.tap_voltage(0)))
              * 64 * 20e-9;
        return gain * ratio / delta;
    endfunction

    // One cold start or re-search to lock, with the band and pump code checked.
    task automatic search_and_lock(input int integer_part, input int fraction, input string what);
        int cycles, total, chosen, best;
        real ratio, ideal, error_here, error_best;
        ratio = integer_part + $signed(16'(fraction)) / 65536.0;
        total = 0;
        wait_state(S_GAIN, 2000, cycles);
        check(cycles >= 0, {what, ": no gain measurement"});
        total += cycles;
        chosen = band;
        best = nearest_band(ratio * 50e6);
        error_here = core.frequency(chosen, 0.6) / (ratio * 50e6) - 1.0;
        error_best = core.frequency(best, 0.6) / (ratio * 50e6) - 1.0;
        $display("%s: band %0d (%+.2f %%), nearest %0d (%+.2f %%)", what, chosen, 100 * error_here,
                 best, 100 * error_best);
        // a count of 32 cycles resolves 1/(32 N); a tie within that may go either way
        check(chosen == best || (error_here < 0 ? -error_here : error_here)
              - (error_best < 0 ? -error_best : error_best) < 1.0 / (32 * ratio),
              $sformatf("%s: band %0d, nearest %0d", what, chosen, best));
        check(!search_fail, {what, ": search_fail"});
        wait_state(S_CLOSED, 1000, cycles);
        check(cycles >= 0, {what, ": loop not closed"});
        total += cycles;
        ideal = expected_icp(chosen, ratio, 288);
        $display("%s: icp %0d, ideal %.2f", what, icp, ideal);
        check(icp >= $floor(ideal - 0.6) && icp <= $ceil(ideal + 0.6),
              $sformatf("%s: icp %0d against %.2f", what, icp, ideal));
        wait_locked(1000, cycles);
        check(cycles >= 0, {what, ": no lock"});
        total += cycles;
        $display("%s: locked %0d reference cycles after the search began", what, total);
    endtask

    initial begin
        int cycles, mark, band_locked, previous_state, search_seen;
        bit stray_count;
        longint ratio_sum;
        int samples;
        logic error;
        logic [31:0] value;
        real v_lock;

        start_logic();
        check(!bias_en && !en && !pfd_en && div_rst && !win && clr, "outputs while disabled");

        // COLD START AND ITS TIMING
        write_register(CTRL, RUN);
        mark = $rtoi($realtime / 20.0);
        wait_state(S_PRECHARGE, 100, cycles);
        check(cycles >= 0 && bias_en && en && pre && tap == 8'd128 && div_rst && !pfd_en,
              "precharge outputs");
        $display("timing: power-up %0d cycles", cycles);
        wait_state(S_SEARCH, 100, cycles);
        $display("timing: precharge %0d cycles", cycles);
        check(cycles >= 25, "precharge at least 500 ns");
        mark = $rtoi($realtime / 20.0);
        wait_state(S_GAIN, 1000, cycles);
        $display("timing: band search %0d cycles", cycles);
        check(cycles > 0 && cycles <= 215, "band search within 4.3 us");
        wait_state(S_CLOSE, 1000, cycles);
        $display("timing: gain measurement %0d cycles", cycles);
        check_closure("cold start", cycles);
        $display("timing: return to tap 128 and PFD start %0d cycles, divider release 1 cycle", cycles);
        wait_locked(1000, cycles);
        $display("timing: lock %0d cycles after closure", cycles);
        check(cycles >= 64, "lock needs the whole window");
        check(dut.state_code == S_LOCKED, "state reads locked");

        // DIVIDER DOMAIN IN LOCK
        ratio_sum = 0;
        samples = 0;
        for (int i = 0; i < 2000; i++) begin
            @(posedge div);
            #1 ratio_sum += p;
            samples += sample;
        end
        $display("mean divide ratio over 2000 periods %.4f", ratio_sum / 2000.0);
        check(ratio_sum / 2000.0 > 19.19 && ratio_sum / 2000.0 < 19.21, "mean ratio 19.2 in lock");
        $display("sample cycles in lock: %0d of 2000", samples);
        check(samples > 50 && samples < 75, "one sample cycle in 32 in lock");

        // TRIM SEEDS WRITTEN WHILE RUNNING CROSS INTO THE DIVIDER DOMAIN
        write_register(TRIM, 32'h0000_1530);
        repeat (20) @(posedge ref_clk);
        check(dut.divider_domain.trim.trim_up == 6'h30 && dut.divider_domain.trim.trim_dn == 6'h15,
              "seeds loaded in the divider domain");
        apb_read(TRIM, value, error);
        check(trim_up == dut.divider_domain.trim.trim_up && value[5:0] == trim_up && value[13:8] == trim_dn,
              "trims in use cross back to the reference domain");
        write_register(TRIM, 32'h0000_2020);

        // SEARCHES AT THE ENDS OF THE RANGE
        set_ratio(10, 32112);
        search_and_lock(10, 32112, "N = 10.49");
        set_ratio(11, 16'h8000);
        search_and_lock(11, 16'h8000, "N = 10.5 (11 - 0.5)");
        set_ratio(19, 16'h8000);
        search_and_lock(19, 16'h8000, "N = 18.5 (19 - 0.5)");
        set_ratio(19, 13107);
        search_and_lock(19, 13107, "N = 19.2");

        // A 10 % STEP WHILE LOCKED RE-SEARCHES
        set_ratio(17, 18350);
        @(posedge ref_clk);
        @(posedge ref_clk);
        check(dut.state_code == S_PRECHARGE, "DIVIDE write while locked starts precharge");
        search_and_lock(17, 18350, "step to N = 17.28");

        // GO RE-SEARCHES WITH THE SAME RATIO
        write_register(CTRL, RUN | 32'h4);
        @(posedge ref_clk);
        @(posedge ref_clk);
        check(dut.state_code == S_PRECHARGE, "go starts precharge");
        search_and_lock(17, 18350, "go at N = 17.28");

        // STANDBY AND WAKE
        band_locked = band;
        v_lock = core.v_filter;
        write_register(CTRL, RUN | 32'h2);
        wait_state(S_TAP_SEARCH, 10, cycles);
        check(cycles >= 0 && !pfd_en && pre && div_rst, "tap search with the loop open");
        @(posedge ref_clk);
        check(!locked, "lock detection cleared in standby");
        wait_state(S_STANDBY, 2000, cycles);
        $display("timing: standby tap search %0d cycles", cycles);
        check(cycles > 0, "standby reached");
        check(!en && div_rst && !pfd_en && pre && bias_en, "standby outputs");
        check(band == band_locked, "band kept in standby");
        $display("standby tap %0d at %.4f V, locked vctrl %.4f V", tap, core.tap_voltage(tap), v_lock);
        check((core.tap_voltage(tap) - v_lock) < 0.0025 && (v_lock - core.tap_voltage(tap)) < 0.0025,
              "stored tap within 2.5 mV of the locked vctrl");
        apb_read(STATUS, value, error);
        check(value[23:16] == tap, "STATUS holds the stored tap");
        check(value[11:8] == S_STANDBY, "STATUS reads standby");
        repeat (50000) @(posedge ref_clk);
        check(!locked && !lock_lost, "no lock loss through 1 ms of standby");
        check(!pre && !pfd_en, "the holder keeps the tap through standby, strong ladder off");

        search_seen = 0;
        write_register(CTRL, RUN);
        check_closure("wake", cycles);
        previous_state = dut.state_code;
        for (int i = 0; i < 200 && !locked; i++) begin
            @(posedge ref_clk);
            if (dut.state_code == S_SEARCH || dut.state_code == S_PRECHARGE) search_seen = 1;
        end
        check(locked, "lock after wake");
        check(!search_seen, "wake without a band search");
        check(band == band_locked && !lock_lost, "wake keeps the band and no lock_lost");

        // DIVIDE WRITTEN IN STANDBY SEARCHES ON WAKE
        write_register(CTRL, RUN | 32'h2);
        wait_state(S_STANDBY, 2000, cycles);
        set_ratio(12, 0);
        write_register(CTRL, RUN);
        wait_state(S_SEARCH, 100, cycles);
        check(cycles >= 0, "wake after a new ratio searches");
        search_and_lock(12, 0, "wake to N = 12");

        // MANUAL BAND
        write_register(BAND, 32'd20);
        write_register(CTRL, RUN | 32'h40 | 32'h4);
        search_seen = 0;
        for (int i = 0; i < 600 && dut.state_code != S_CLOSED; i++) begin
            @(posedge ref_clk);
            if (dut.state_code == S_SEARCH) search_seen = 1;
        end
        check(!search_seen && band == 6'd20, "manual band skips the search");
        check(dut.state_code == S_CLOSED, "manual band closes after the gain measurement");
        check(icp >= $floor(expected_icp(20, 12.0, 288) - 0.6) && icp <= $ceil(expected_icp(20, 12.0, 288) + 0.6),
              "manual band gets its measured icp");
        apb_read(8'h10 + 4 * (20 / 4), value, error);
        check(value[(20 % 4) * 8 +: 6] == icp, "ICP5 field 0 holds the measured code");
        write_register(CTRL, RUN);

        // NO BAND REACHES: ALL TOO FAST, THEN ALL TOO SLOW, AND BACK
        core.f_band0 = 1500e6;
        write_register(CTRL, RUN | 32'h4);
        wait_state(S_PRECHARGE, 10, cycles);
        wait_state(S_GAIN, 2000, cycles);
        check(search_fail && band == 6'd0, $sformatf("every band too fast: search_fail %b band %0d", search_fail, band));
        core.f_band0 = 50e6;
        write_register(CTRL, RUN | 32'h4);
        @(posedge ref_clk);
        @(posedge ref_clk);
        check(!search_fail, "search_fail clears when a search starts");
        wait_state(S_PRECHARGE, 10, cycles);
        wait_state(S_GAIN, 2000, cycles);
        check(search_fail && band == 6'd63, $sformatf("every band too slow: search_fail %b band %0d", search_fail, band));
        core.f_band0 = 400e6;
        write_register(CTRL, RUN | 32'h4);
        wait_state(S_PRECHARGE, 10, cycles);
        search_and_lock(12, 0, "recovery after search_fail");

        // OVERSPEED FORCES A RE-SEARCH AT ONCE
        core.scale = 2.0;
        core.kvco = 0.31;
        for (cycles = 0; cycles < 100 && dut.state_code != S_PRECHARGE; cycles++) @(posedge ref_clk);
        $display("overspeed: re-search after %0d cycles", cycles);
        check(dut.state_code == S_PRECHARGE, "overspeed re-search within 100 cycles");
        core.scale = 1.0;
        search_and_lock(12, 0, "after overspeed");

        // OVERSPEED AT A HIGH BAND
        // The count that trips the check must not run on into the search, or band 32 is judged without a count.
        core.f_band0 = 250e6;
        set_ratio(19, 13107);
        search_and_lock(19, 13107, "N = 19.2 before overspeed");
        check(band >= 6'd32, $sformatf("N = 19.2 locks at band %0d, 32 or more", band));
        core.scale = 2.0;
        for (cycles = 0; cycles < 100 && dut.state_code != S_PRECHARGE; cycles++) @(posedge ref_clk);
        check(dut.state_code == S_PRECHARGE, "overspeed at N = 19.2 re-searches within 100 cycles");
        core.scale = 1.0;
        stray_count = 1'b0;
        while (dut.state_code == S_PRECHARGE) begin
            stray_count |= win;
            @(posedge ref_clk);
        end
        check(!stray_count, "no count window opens in the precharge after an overspeed trip");
        search_and_lock(19, 13107, "N = 19.2 after overspeed");
        core.f_band0 = 400e6;

        // DISABLE
        write_register(CTRL, 32'h0000_0018);
        repeat (3) @(posedge ref_clk);
        check(dut.state_code == 4'd0 && !en && !bias_en && div_rst && !locked, "disable stops everything");

        finish_report();
    end
endmodule
