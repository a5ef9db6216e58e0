// Self-checking testbench of the sign-LMS trim against a DAC of known gain error per polarity.
`timescale 1ns/1ps
module tb_lms_trim;
    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic div_rst = 1'b1;
    logic div_rst_n;
    logic [4:0] n_int = 5'd19;
    logic [15:0] fraction = 16'd13107;
    logic cancel_en = 1'b1;
    logic lms_run = 1'b1;
    logic [3:0] step_shift = 4'd4;
    logic [5:0] seed_up = 6'd32, seed_dn = 6'd32;
    logic seed_tag = 1'b0;
    logic residue = 1'b0;
    logic [4:0] p;
    logic [6:0] code;
    logic sign, sample, cal_fail;
    logic [5:0] trim_up, trim_dn;
    logic [7:0] edge_gray;

    `include "check.svh"

    divider_logic dut (.*);

    always #10 div = ~div;

    // DAC gain of each polarity at trim 32, trim step, and a charge that the loop leaves
    // whatever the gain (units of I_CP T_VCO)
    real gain_up = 1.0, gain_dn = 1.0;
    real offset = 0.0;
    real noise = 0.02;
    int seed = 3;
    int samples = 0;
    localparam real TRIM_STEP = 0.008;

    // SAMPLE PIPELINE
    // A cycle chosen at edge E carries its charge at edge E+1, and its residue is read at E+3. The
    // comparator holds its decision until then, so residue changes only after a charged edge.
    bit chosen = 1'b0, charged = 1'b0;
    real s_chosen = 0.0, s_charged = 0.0;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    always @(posedge div) begin
        charged = chosen;
        s_charged = s_chosen;
        chosen = div_rst_n && dut.trim.pick && dut.trim.useful;
        s_chosen = $itor(dut.trim.s) / 262144.0;
        if (chosen) samples++;
    end

    // net charge of the sample cycle: the pump's s against the DAC's share of it
    always @(negedge div) begin
        real gain, net;
        if (charged) begin
            gain = s_charged >= 0 ? gain_up * (1.0 + TRIM_STEP * (trim_up - 32.0))
                                  : gain_dn * (1.0 + TRIM_STEP * (trim_dn - 32.0));
            net = s_charged * (1.0 - gain) + offset + noise * gaussian();
            residue = net > 0.0;
        end
    end

    // the trim rebuilds the modulator's last quantizer error from excess alone
    int error_mismatches = 0;
    always @(posedge div) if (div_rst_n && dut.trim.last_error != 21'(dut.modulator.error_1)) error_mismatches++;

    task automatic restart;
        @(negedge div);
        div_rst = 1'b1;
        repeat (2) @(negedge div);
        div_rst = 1'b0;
    endtask

    task automatic run(input int cycles);
        repeat (cycles) @(posedge div);
    endtask

    // the trim that makes the gain one
    function automatic real ideal_trim(input real gain);
        return 32.0 + (1.0 / gain - 1.0) / TRIM_STEP;
    endfunction

    task automatic converge(input real up, input real down, input string what);
        gain_up = up;
        gain_dn = down;
        restart();
        run(60000);
        $display("%s: trim_up %0d (ideal %.1f), trim_dn %0d (ideal %.1f), %0d samples",
                 what, trim_up, ideal_trim(up), trim_dn, ideal_trim(down), samples);
        check(trim_up > ideal_trim(up) - 3 && trim_up < ideal_trim(up) + 3, {what, ": trim_up off"});
        check(trim_dn > ideal_trim(down) - 3 && trim_dn < ideal_trim(down) + 3, {what, ": trim_dn off"});
        check(!cal_fail, {what, ": cal_fail"});
    endtask

    initial begin
        int sample_count, gap, gap_low, gap_high, last, cycles;
        bit sample_while_chosen;

        repeat (2) @(posedge div);
        rst_n = 1'b1;
        restart();
        check(trim_up == 6'd32 && trim_dn == 6'd32, "trims start at the seeds");

        // SAMPLE CYCLES: ONE IN 32, PSEUDO-RANDOM
        sample_count = 0;
        gap_low = 1000;
        gap_high = 0;
        last = -1;
        for (int i = 0; i < 32000; i++) begin
            @(posedge div);
            #1;
            if (sample) begin
                sample_count++;
                if (last >= 0) begin
                    gap = i - last;
                    if (gap < gap_low) gap_low = gap;
                    if (gap > gap_high) gap_high = gap;
                end
                last = i;
            end
        end
        $display("sample cycles: %0d of 32000, gaps %0d to %0d", sample_count, gap_low, gap_high);
        check(sample_count > 900 && sample_count <= 1000, "about one sample cycle in 32");
        check(gap_high - gap_low > 20, "sample spacing varies");
        check(gap_low >= 3, "sample cycles at least three edges apart");
        check(error_mismatches == 0, $sformatf("rebuilt quantizer error off the modulator's on %0d edges",
                                               error_mismatches));

        // OPPOSITE GAIN ERRORS CONVERGE OPPOSITE WAYS, IN BOTH ASSIGNMENTS
        seed_up = 6'd32;
        seed_dn = 6'd32;
        converge(0.9, 1.1, "sinks 10 % weak, sources 10 % strong");
        seed_up = trim_up;
        seed_dn = trim_dn;
        seed_up = 6'd32;
        seed_dn = 6'd32;
        seed_tag = !seed_tag;
        converge(1.1, 0.9, "sinks 10 % strong, sources 10 % weak");
        check(trim_up < 6'd32 && trim_dn > 6'd32, "strong sinks trim down, weak sources trim up");

        // A CHARGE COMMON TO BOTH GAINS DOES NOT MOVE THE TRIMS
        seed_tag = !seed_tag;
        offset = 0.03;
        converge(1.0, 1.0, "exact gain with an offset charge");
        offset = -0.03;
        seed_tag = !seed_tag;
        converge(1.0, 1.0, "exact gain with a negative offset charge");
        offset = 0.0;

        // ZERO FRACTION HOLDS BOTH TRIMS
        seed_tag = !seed_tag;
        fraction = 16'd0;
        gain_up = 0.8;
        gain_dn = 0.8;
        restart();
        samples = 0;
        run(30000);
        check(trim_up == 6'd32 && trim_dn == 6'd32 && samples == 0 && !sample,
              $sformatf("zero fraction: trims %0d and %0d, %0d samples", trim_up, trim_dn, samples));

        // NOT RUNNING HOLDS BOTH TRIMS
        fraction = 16'd13107;
        lms_run = 1'b0;
        restart();
        samples = 0;
        run(30000);
        check(trim_up == 6'd32 && trim_dn == 6'd32 && samples == 0, "trims hold while the LMS is off");
        lms_run = 1'b1;

        // SEED WRITTEN WHILE RUNNING
        gain_up = 1.0;
        gain_dn = 1.0;
        restart();
        run(100);
        seed_up = 6'd40;
        seed_dn = 6'd24;
        seed_tag = !seed_tag;
        run(5);
        check(trim_up == 6'd40 && trim_dn == 6'd24, "seeds written while running are loaded");

        // OUT OF REACH: CAL_FAIL, SINKS THEN SOURCES
        seed_up = 6'd32;
        seed_dn = 6'd32;
        seed_tag = !seed_tag;
        // more noise on the residue, which keeps the drift alive near the ends
        gain_up = 0.6;
        gain_dn = 1.0;
        noise = 0.1;
        step_shift = 4'd5;
        restart();
        for (cycles = 0; cycles < 250000 && !cal_fail; cycles++) @(posedge div);
        $display("sinks 40 %% weak: trim_up %0d, cal_fail %b after %0d cycles", trim_up, cal_fail, cycles);
        check(trim_up == 6'd63 && cal_fail, "sinks out of reach set cal_fail");
        gain_up = 1.0;
        gain_dn = 1.6;
        restart();
        check(!cal_fail, "cal_fail clears on restart of the divider domain");
        for (cycles = 0; cycles < 250000 && !cal_fail; cycles++) @(posedge div);
        $display("sources 60 %% strong: trim_dn %0d, cal_fail %b after %0d cycles", trim_dn, cal_fail, cycles);
        check(trim_dn == 6'd0 && cal_fail, "sources out of reach set cal_fail");

        finish_report();
    end
endmodule
