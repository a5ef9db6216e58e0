// Logic top, analog stand-in and APB signals shared by the whole-logic testbenches.
logic ref_clk = 1'b0;
logic rst_n = 1'b0;
logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [7:0] paddr = '0;
logic [31:0] pwdata = '0;
logic [31:0] prdata;
logic pready, pslverr;
logic div;
logic [11:0] count;
logic residue = 1'b0;
logic bias_en, en, pfd_en, pre, div_rst, win, clr, mdac4, sign, sample;
logic locked, lock_lost, cal_fail, search_fail;
logic [7:0] tap;
logic [5:0] band, icp, trim_up, trim_dn;
logic [4:0] p;
logic [6:0] code;

localparam logic [7:0] CTRL = 8'h00, DIVIDE = 8'h04, BAND = 8'h08, TRIM = 8'h0C, ICP0 = 8'h10;
localparam logic [7:0] LOCK = 8'h50, LMS = 8'h54, GAIN = 8'h58, STATUS = 8'h5C;
localparam logic [31:0] RUN = 32'h0000_0019;  // enable, cancel_en, lms_en

synth_logic dut (.*);

analog_model core (
    .ref_clk(ref_clk), .en(en), .pfd_en(pfd_en), .pre(pre), .tap(tap), .div_rst(div_rst),
    .win(win), .clr(clr), .band(band), .div(div), .count(count)
);

always #10 ref_clk = ~ref_clk;

`include "apb_tasks.svh"

function automatic logic [31:0] ratio_word(input int integer_part, input int fraction);
    return {11'b0, 5'(integer_part), 16'(fraction)};
endfunction

task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    logic error;
    apb_write(address, data, error);
    check(!error, $sformatf("write %h to %h refused", data, address));
endtask

task automatic set_ratio(input int integer_part, input int fraction);
    write_register(DIVIDE, ratio_word(integer_part, fraction));
    core.ratio = integer_part + $signed(16'(fraction)) / 65536.0;
endtask

task automatic start_logic;
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
endtask

// waits for a sequencer state, in reference cycles; -1 after the limit
task automatic wait_state(input logic [3:0] state, input int limit, output int cycles);
    cycles = 0;
    while (dut.state_code != state && cycles < limit) begin
        @(posedge ref_clk);
        cycles++;
    end
    if (dut.state_code != state) cycles = -1;
endtask

task automatic wait_locked(input int limit, output int cycles);
    cycles = 0;
    while (!locked && cycles < limit) begin
        @(posedge ref_clk);
        cycles++;
    end
    if (!locked) cycles = -1;
endtask
