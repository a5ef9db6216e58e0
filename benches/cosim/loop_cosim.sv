// Cosimulation wrapper of the divider-clock logic for ngspice d_cosim.
`timescale 1ps/1ps
module loop_cosim #(
    parameter int N_INT = 16,
    parameter int FRACTION = 0,  // signed, alpha = FRACTION / 65536
    parameter int CANCEL_EN = 1,
    parameter int LMS_RUN = 1,
    parameter int OUTPUT_DELAY = 150
) (
    // Ranges ascend because d_cosim gives the first node of its list to the
    // leftmost bit, and it takes the ports of each direction in the order
    // declared. Node lists are then [div rst_n residue] and
    // [p0..p4 code0..code6 sign sample].
    input  logic [0:1]  in,       // in[0] div, in[1] rst_n
    input  logic        residue,  // comparator, read on sample cycles
    output logic [0:12] out,      // out[0:4] p[0..4], out[5:11] code[0..6], out[12] sign
    output logic        sample
);
    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic residue_level = 1'b0;
    logic armed = 1'b0;
    logic in_reset;
    logic logic_rst_n;
    logic signed [2:0] y;
    logic signed [20:0] excess;
    logic signed [6:0] c;
    logic [4:0] p;
    logic [6:0] code;
    logic sign;
    logic sample_register;
    logic [5:0] trim_up, trim_dn;
    logic cal_fail;
    logic [12:0] word;  // word[i] drives out[i]

    // INPUT CLEAN-UP
    // adc_bridge drives an unknown level between in_low and in_high, and 0-x-1
    // counts as two rising edges. Hold each input until it reaches a known level.
    always @(in[0]) if (!$isunknown(in[0])) div = in[0];
    always @(in[1]) if (!$isunknown(in[1])) rst_n = in[1];
    always @(residue) if (!$isunknown(residue)) residue_level = residue;

    // FIRST EDGE RESET
    // The divider is held while rst is high, so div may not toggle before rst_n
    // rises. The first div edge therefore always resets the logic, and the reset
    // word goes to the analog side until then.
    always @(posedge div) armed <= 1'b1;
    assign in_reset = !(rst_n && armed);
    assign logic_rst_n = rst_n && armed;

    // CANCEL PATH
    // The blocks of cancel_path, wired here so that the trim sees excess and c.
    frac_modulator modulator (
        .div(div), .rst_n(logic_rst_n), .fraction(16'(FRACTION)), .y(y), .excess(excess)
    );

    ratio_decode decode (
        .div(div), .rst_n(logic_rst_n), .n_int(5'(N_INT)), .y(y), .p(p)
    );

    requantizer requant (
        .div(div), .rst_n(logic_rst_n), .excess(excess), .c(c)
    );

    dac_encoder encoder (
        .div(div), .rst_n(logic_rst_n), .cancel_en(1'(CANCEL_EN)), .c(c), .code(code), .sign(sign)
    );

    // TRIM
    // It marks the sample cycles and takes the comparator's residue. Its trims
    // stay in the logic; the transistors keep the preset codes.
    lms_trim trim (
        .div(div), .rst_n(logic_rst_n), .run(1'(LMS_RUN) && 1'(CANCEL_EN)), .fraction_zero(FRACTION == 0),
        .step_shift(4'd4), .seed_up(6'd32), .seed_dn(6'd32), .seed_load(1'b0), .excess(excess), .c(c),
        .residue(residue_level), .sample(sample_register), .trim_up(trim_up), .trim_dn(trim_dn),
        .cal_fail(cal_fail)
    );

    assign word = in_reset ? {8'b0, 5'(N_INT)} : {sign, code, p};

    // OUTPUT DELAY
    // The delay gives the analog latches hold time after the div edge.
    for (genvar i = 0; i < 13; i++) begin : delay_line
        assign #(OUTPUT_DELAY) out[i] = word[i];
    end
    assign #(OUTPUT_DELAY) sample = !in_reset && sample_register;
endmodule
