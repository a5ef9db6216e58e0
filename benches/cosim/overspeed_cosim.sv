// Cosimulation wrapper of the sequencer and the divider-clock logic for the overspeed run.
`timescale 1ps/1ps
module overspeed_cosim #(
    parameter int N_INT = 19,
    parameter int FRACTION = 13107,   // signed, alpha = FRACTION / 65536
    parameter int OVERSPEED = 800,
    parameter int BAND = 63,
    parameter int READ_COUNT = 0,     // 0: start at the end of CLOSE; else in CLOSED with this count just read
    parameter int OUTPUT_DELAY = 150,
    parameter int RING_START = 1000   // ps, as the loop bench enables the ring
) (
    // Node lists are [ref div residue cnt0..cnt11] and
    // [p0..p4 code0..code6 sign sample bias_en_n en pfd_en pre div_rst_n win clr_n
    //  tap0..tap7 band0..band5], first node to the leftmost bit. d_cosim drives
    // every output low at the operating point, so the three controls that must be
    // high there leave inverted and pass through kit inverters.
    input  logic [0:14] in,
    output logic [0:34] out
);
    logic ref_clk = 1'b0;
    logic div = 1'b0;
    logic residue = 1'b0;
    logic [11:0] count = '0;
    logic rst_n;

    logic bias_en, en, pfd_en, pre, div_rst, win, clr;
    logic [7:0] tap;
    logic [5:0] band;
    logic [0:12] div_word;
    logic sample;
    logic [0:34] word;
    logic preset = 1'b0;

    // INPUT CLEAN-UP
    // as in loop_cosim, an input keeps its last known level while the bridge reads it as unknown
    always @(in[0]) if (!$isunknown(in[0])) ref_clk = in[0];
    always @(in[1]) if (!$isunknown(in[1])) div = in[1];
    always @(in[2]) if (!$isunknown(in[2])) residue = in[2];
    for (genvar i = 0; i < 12; i++) begin : count_bits
        always @(in[3 + i]) if (!$isunknown(in[3 + i])) count[i] = in[3 + i];
    end

    // REFERENCE SIDE
    sequencer control (
        .clk(ref_clk), .rst_n(rst_n),
        .enable(1'b1), .standby(1'b0), .go(1'b0), .divide_written(1'b0),
        .band_manual(1'b0), .band_request(6'd0), .n_int(5'(N_INT)), .fraction(16'(FRACTION)),
        .gain_target(16'd288), .overspeed(12'(OVERSPEED)),
        .locked(1'b0), .research(1'b0), .armed(),
        .count(count), .bias_en(bias_en), .en(en), .pfd_en(pfd_en), .pre(pre), .tap(tap),
        .div_rst(div_rst), .win(win), .clr(clr), .band(band),
        .icp_write(), .icp_code(), .search_start(), .search_fail(), .standby_tap(), .state_code()
    );

    // PRESET
    // The run starts in ARM with the pump code written, the PFD running and the ring at
    // BAND, so the first reference edge closes the loop. The band search and gain
    // count that lead there are left out, as the loop bench starts its run in lock.
    // With READ_COUNT set it starts later, in CLOSED with the loop closed and the
    // count engine holding a count just read, which the first edge acts on.
    initial begin
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #(RING_START - 1);
        if (READ_COUNT == 0) begin
            control.state = control.ARM;
            control.pfd_en = 1'b1;
        end else begin
            control.state = control.CLOSED;
            control.pfd_en = 1'b1;
            control.div_rst = 1'b0;
            control.armed = 1'b1;
            control.counter.value = 12'(READ_COUNT);
            control.counter.done = 1'b1;
        end
        control.ratio = {5'(N_INT), 16'b0} + 21'(signed'(16'(FRACTION)));
        control.bias_en = 1'b1;
        control.en = 1'b1;
        control.band = 6'(BAND);
        control.tap = 8'd128;
        preset = 1'b1;
    end

    // DIVIDER SIDE
    // Held while div_rst is high, as the divider itself is.
    loop_cosim #(.N_INT(N_INT), .FRACTION(FRACTION), .OUTPUT_DELAY(0)) divider_side (
        .in({div, !div_rst}), .residue(residue), .out(div_word), .sample(sample)
    );

    assign word = {div_word, sample, !bias_en, en, pfd_en, pre, !div_rst, win, !clr,
                   tap[0], tap[1], tap[2], tap[3], tap[4], tap[5], tap[6], tap[7],
                   band[0], band[1], band[2], band[3], band[4], band[5]};

    // OUTPUT DELAY
    // Until the logic is preset the outputs hold the preset with the ring stopped. Every change
    // is carried over, so a short pulse is never lost in the delay.
    initial begin
        for (int i = 0; i < 5; i++) out[i] = 1'((N_INT >> i) & 1);
        out[5:20] = '0;
        for (int i = 0; i < 8; i++) out[21 + i] = i == 7;
        for (int i = 0; i < 6; i++) out[29 + i] = 1'((BAND >> i) & 1);
    end
    always @(word or preset) if (preset) out <= #(OUTPUT_DELAY) word;
endmodule
