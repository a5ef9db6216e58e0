// Self-checking testbench of the register map through the logic top.
`timescale 1ns/1ps
module tb_apb_regs;
    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic pready, pslverr;
    logic div = 1'b0;
    logic [11:0] count = '0;
    logic residue = 1'b0;
    logic bias_en, en, pfd_en, pre, div_rst, win, clr, mdac4, sign, sample;
    logic locked, lock_lost, cal_fail, search_fail;
    logic [7:0] tap;
    logic [5:0] band, icp, trim_up, trim_dn;
    logic [4:0] p;
    logic [6:0] code;

    `include "check.svh"
    `include "apb_tasks.svh"

    synth_logic dut (.*);

    always #10 ref_clk = ~ref_clk;

    localparam logic [7:0] CTRL = 8'h00, DIVIDE = 8'h04, BAND = 8'h08, TRIM = 8'h0C, ICP0 = 8'h10;
    localparam logic [7:0] LOCK = 8'h50, LMS = 8'h54, GAIN = 8'h58, STATUS = 8'h5C;

    function automatic logic [31:0] ratio_word(input int integer_part, input int fraction);
        return {11'b0, 5'(integer_part), 16'(fraction)};
    endfunction

    // A write that must be taken: no error, and the register reads what was written.
    task automatic accepted(input logic [7:0] address, input logic [31:0] data, input logic [31:0] expected,
                            input string what);
        logic error;
        logic [31:0] value;
        apb_write(address, data, error);
        check(!error, {what, ": PSLVERR on a good write"});
        apb_read(address, value, error);
        check(!error && value == expected, $sformatf("%s: read %h, expected %h", what, value, expected));
    endtask

    // A write that must be refused: PSLVERR, and the register keeps its value.
    task automatic refused(input logic [7:0] address, input logic [31:0] data, input string what);
        logic error;
        logic [31:0] old_value, new_value;
        apb_read(address, old_value, error);
        apb_write(address, data, error);
        check(error, {what, ": no PSLVERR"});
        apb_read(address, new_value, error);
        check(new_value == old_value, $sformatf("%s: value changed from %h to %h", what, old_value, new_value));
    endtask

    task automatic expect_read(input logic [7:0] address, input logic [31:0] expected, input string what);
        logic error;
        logic [31:0] value;
        apb_read(address, value, error);
        check(!error && value == expected, $sformatf("%s: read %h, expected %h", what, value, expected));
    endtask

    initial begin
        logic error;
        logic [31:0] value;

        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // RESET VALUES
        expect_read(CTRL, 32'h0000_0018, "CTRL reset");
        expect_read(DIVIDE, ratio_word(19, 13107), "DIVIDE reset");
        expect_read(BAND, 32'h0, "BAND reset");
        expect_read(TRIM, 32'h0000_2020, "TRIM reset");
        expect_read(ICP0, 32'h2020_2020, "ICP0 reset");
        expect_read(8'h4C, 32'h2020_2020, "ICP15 reset");
        expect_read(LOCK, {12'b0, 12'd800, 8'd64}, "LOCK reset");
        expect_read(LMS, 32'd4, "LMS reset");
        expect_read(GAIN, 32'd288, "GAIN reset");
        expect_read(STATUS, 32'h0080_0000, "STATUS reset");
        check(pready === 1'b1, "pready tied high");
        check(icp == 6'd32 && trim_up == 6'd32 && trim_dn == 6'd32 && p == 5'd19, "reset outputs");

        // DIVIDE WITHIN 10.0 TO 19.2
        accepted(DIVIDE, ratio_word(10, 0), ratio_word(10, 0), "ratio 10.0");
        accepted(DIVIDE, ratio_word(19, 13107), ratio_word(19, 13107), "ratio 19.2");
        accepted(DIVIDE, ratio_word(10, 32767), ratio_word(10, 32767), "ratio 10 + 0.49998");
        accepted(DIVIDE, ratio_word(15, 16'h8000), ratio_word(15, 16'h8000), "ratio 15 - 0.5");
        accepted(DIVIDE, ratio_word(11, 16'h8000), ratio_word(11, 16'h8000), "ratio 10.5 from 11 - 0.5");
        check(!lock_lost && !search_fail, "no status from good writes");
        expect_read(STATUS, 32'h0080_0000, "bad_write clear after good writes");

        // REFUSED RATIOS, BOTH ORDERS OF OLD AND NEW VALUE
        refused(DIVIDE, ratio_word(19, 13108), "ratio just above 19.2");
        expect_read(DIVIDE, ratio_word(11, 16'h8000), "old ratio kept");
        expect_read(STATUS, 32'h0080_0010, "bad_write set");
        refused(DIVIDE, ratio_word(10, 16'hFFFF), "ratio just below 10.0");
        refused(DIVIDE, ratio_word(9, 32767), "integer 9");
        refused(DIVIDE, ratio_word(20, 16'h8000), "integer 20, ratio 19.5");
        refused(DIVIDE, ratio_word(19, 32767), "ratio 19.49998");
        refused(DIVIDE, ratio_word(0, 0), "ratio 0");
        accepted(DIVIDE, ratio_word(19, 0), ratio_word(19, 0), "ratio 19 after refusals");
        refused(DIVIDE, ratio_word(10, 16'hC000), "ratio 9.75");
        expect_read(DIVIDE, ratio_word(19, 0), "ratio 19 kept");
        expect_read(STATUS, 32'h0080_0010, "bad_write still set after a good write");
        apb_write(STATUS, 32'h0000_0010, error);
        check(!error, "bad_write clear accepted");
        expect_read(STATUS, 32'h0080_0000, "bad_write cleared by writing one");

        // RESERVED BITS
        refused(CTRL, 32'h0000_0080, "CTRL bit 7");
        expect_read(STATUS, 32'h0080_0010, "a reserved bit sets bad_write");
        refused(DIVIDE, 32'h0020_0000 | ratio_word(12, 0), "DIVIDE bit 21");
        refused(BAND, 32'h0000_0040, "BAND bit 6");
        refused(TRIM, 32'h0000_0040, "TRIM bit 6");
        refused(TRIM, 32'h0000_4000, "TRIM bit 14");
        refused(ICP0, 32'h0000_0040, "ICP0 bit 6");
        refused(LOCK, 32'h0010_0000, "LOCK bit 20");
        refused(LMS, 32'h0000_0100, "LMS bit 8");
        refused(LMS, 32'h0000_0010, "LMS bit 4");
        refused(GAIN, 32'h0001_0000, "GAIN bit 16");
        refused(STATUS, 32'h0000_0020, "STATUS bit 5");
        expect_read(STATUS, 32'h0080_0010, "bad_write set after reserved bits");
        apb_write(STATUS, 32'h0000_0012, error);
        expect_read(STATUS, 32'h0080_0000, "bad_write cleared again");

        // UNMAPPED ADDRESSES
        apb_read(8'h60, value, error);
        check(error && value == 0, "unmapped read 0x60 gives zero and PSLVERR");
        apb_read(8'hFC, value, error);
        check(error && value == 0, "unmapped read 0xFC gives zero and PSLVERR");
        apb_read(8'h11, value, error);
        check(error && value == 0, "misaligned read 0x11 gives zero and PSLVERR");
        apb_write(8'h60, 32'h1234_5678, error);
        check(error, "unmapped write answers PSLVERR");
        expect_read(STATUS, 32'h0080_0000, "unmapped write leaves bad_write clear");
        expect_read(CTRL, 32'h0000_0018, "CTRL untouched by unmapped write");

        // FIELDS
        accepted(ICP0, 32'h0102_0304, 32'h0102_0304, "ICP0 fields");
        check(icp == 6'd4, $sformatf("icp of band 0 is field [5:0], got %0d", icp));
        accepted(8'h24, 32'h3F00_2A15, 32'h3F00_2A15, "ICP5 fields");
        accepted(TRIM, 32'h0000_1530, 32'h0000_1530, "TRIM seeds");
        check(trim_up == 6'h30 && trim_dn == 6'h15, "trims follow the seeds while held");
        accepted(LOCK, {12'b0, 12'd900, 8'd80}, {12'b0, 12'd900, 8'd80}, "LOCK fields");
        accepted(LMS, 32'd6, 32'd6, "LMS step");
        accepted(GAIN, 32'd4000, 32'd4000, "GAIN");
        accepted(CTRL, 32'h0000_0038, 32'h0000_0038, "CTRL mdac4");
        check(mdac4, "mdac4 output");
        accepted(CTRL, 32'h0000_003C, 32'h0000_0038, "CTRL go reads zero");
        accepted(BAND, 32'd45, 32'd0, "BAND reads the band in use");

        finish_report();
    end
endmodule
