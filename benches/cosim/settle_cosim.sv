// Divider-clock logic with a phase-domain divider threshold, for the settling run of the two-run loop.
`timescale 1ps/1ps
module settle_cosim #(
    parameter int N_INT = 16,
    parameter int FRACTION = 0,         // signed, alpha = FRACTION / 65536
    parameter int CANCEL_EN = 1,
    parameter int LMS_RUN = 1,
    parameter int FIRST_THRESHOLD = 100, // VCO cycle count of the first divider edge
    parameter int THRESHOLD_DELAY = 8000
) (
    // Ranges ascend because d_cosim gives the first node of its list to the leftmost bit.
    input  logic [0:1]  in,        // in[0] div, in[1] rst_n
    input  logic        iso_tick,
    output logic [0:26] out,       // out[0:12] as loop_cosim, out[13:26] threshold bits 0 to 13
    output logic        sample,
    output logic        iso
);
    logic [0:12] logic_out;
    logic div = 1'b0;
    logic tick = 1'b0;
    logic [13:0] threshold = 14'(FIRST_THRESHOLD);
    logic [4:0] ratio;

    // no comparator in this run, so the trim reads a residue of zero
    loop_cosim #(.N_INT(N_INT), .FRACTION(FRACTION), .CANCEL_EN(CANCEL_EN), .LMS_RUN(LMS_RUN)) loop_logic (
        .in(in), .residue(1'b0), .out(logic_out), .sample(sample)
    );

    // INPUT CLEAN-UP
    always @(in[0]) if (!$isunknown(in[0])) div = in[0];
    always @(iso_tick) if (!$isunknown(iso_tick)) tick = iso_tick;

    // THRESHOLD
    // The divider takes the ratio on its edge; the logic changes it 150 ps later, so the old value is read here.
    for (genvar i = 0; i < 5; i++) begin : ratio_bits
        assign ratio[i] = logic_out[i];
    end
    always @(posedge div) threshold <= threshold + ($isunknown(ratio) ? 14'(N_INT) : 14'(ratio));

    // ISO
    // iso_tick rises M_DAC + 2 ring periods after every divider edge, where the divider's
    // iso flip-flop is clocked, and iso takes the mark of the coming comparison there.
    initial iso = 1'b0;
    always @(posedge tick) iso <= (sample === 1'b1);

    // OUTPUTS
    // The threshold moves only after the DAC pulse has ended, so div stays high for that long.
    logic [13:0] threshold_out = 14'(FIRST_THRESHOLD);
    always @(threshold) threshold_out <= #(THRESHOLD_DELAY) threshold;
    assign out[0:12] = logic_out;
    for (genvar i = 0; i < 14; i++) begin : threshold_bits
        assign out[13 + i] = threshold_out[i];
    end
endmodule
