// Divider-clock logic of the loop: modulator, requantizer, DAC encoder and ratio decode.
module cancel_path (
    input  logic        div,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [15:0] fraction,  // signed, alpha = fraction / 2^16
    input  logic        cancel_en,
    output logic [4:0]  p,
    output logic [6:0]  code,
    output logic        sign
);
    logic signed [2:0]  y;
    logic signed [20:0] excess;
    logic signed [6:0]  c;

    frac_modulator modulator (
        .div(div), .rst_n(rst_n), .fraction(fraction), .y(y), .excess(excess)
    );

    ratio_decode decode (
        .div(div), .rst_n(rst_n), .n_int(n_int), .y(y), .p(p)
    );

    requantizer requant (
        .div(div), .rst_n(rst_n), .excess(excess), .c(c)
    );

    dac_encoder encoder (
        .div(div), .rst_n(rst_n), .cancel_en(cancel_en), .c(c), .code(code), .sign(sign)
    );
endmodule
