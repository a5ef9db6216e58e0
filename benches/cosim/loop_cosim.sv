// Cosimulation wrapper of the divider-clock logic for ngspice d_cosim.
`timescale 1ps/1ps
module loop_cosim #(
    parameter int N_INT = 16,
    parameter int FRACTION = 0,  // signed, alpha = FRACTION / 65536
    parameter int CANCEL_EN = 1,
    parameter int OUTPUT_DELAY = 150
) (
    // Ranges ascend because d_cosim gives the first node of its list to the
    // leftmost bit. Node lists are then [div rst_n] and [p0..p4 code0..code6 sign].
    input  logic [0:1]  in,  // in[0] div, in[1] rst_n
    output logic [0:12] out  // out[0:4] p[0..4], out[5:11] code[0..6], out[12] sign
);
    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic armed = 1'b0;
    logic in_reset;
    logic [4:0] p;
    logic [6:0] code;
    logic sign;
    logic [12:0] word;  // word[i] drives out[i]

    // INPUT CLEAN-UP
    // adc_bridge drives an unknown level between in_low and in_high, and 0-x-1
    // counts as two rising edges. Hold each input until it reaches a known level.
    always @(in[0]) if (!$isunknown(in[0])) div = in[0];
    always @(in[1]) if (!$isunknown(in[1])) rst_n = in[1];

    // FIRST EDGE RESET
    // The divider is held while rst is high, so div may not toggle before rst_n
    // rises. The first div edge therefore always resets the logic, and the reset
    // word goes to the analog side until then.
    always @(posedge div) armed <= 1'b1;
    assign in_reset = !(rst_n && armed);

    cancel_path logic_core (
        .div(div), .rst_n(rst_n && armed), .n_int(5'(N_INT)), .fraction(16'(FRACTION)),
        .cancel_en(1'(CANCEL_EN)), .p(p), .code(code), .sign(sign)
    );

    assign word = in_reset ? {8'b0, 5'(N_INT)} : {sign, code, p};

    // OUTPUT DELAY
    // The delay gives the analog latches hold time after the div edge.
    for (genvar i = 0; i < 13; i++) begin : delay_line
        assign #(OUTPUT_DELAY) out[i] = word[i];
    end
endmodule
