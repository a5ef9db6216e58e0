// Divider-clock logic: modulator, ratio, cancellation code, sign-LMS and edge count.
module divider_logic (
    input  logic        div,
    input  logic        rst_n,          // reference-domain reset, released
    input  logic        div_rst,        // divider held, div stopped
    output logic        div_rst_n,      // this domain's reset, released two div edges after div_rst
    input  logic [4:0]  n_int,
    input  logic [15:0] fraction,
    input  logic        cancel_en,
    input  logic        lms_run,
    input  logic [3:0]  step_shift,
    input  logic [5:0]  seed_up,
    input  logic [5:0]  seed_dn,
    input  logic        seed_tag,       // toggles on each seed written while running
    input  logic        residue,
    output logic [4:0]  p,
    output logic [6:0]  code,
    output logic        sign,
    output logic        sample,
    output logic [5:0]  trim_up,
    output logic [5:0]  trim_dn,
    output logic        cal_fail,
    output logic [7:0]  edge_gray        // divider edges since release, Gray code
);
    logic hold_n;
    logic signed [2:0] y;
    logic signed [20:0] excess;
    logic signed [6:0] c;
    logic [4:0] p_register;
    logic [6:0] code_register;
    logic sign_register;
    logic sample_register;
    logic last_tag;
    logic [7:0] edge_count;

    // RESET
    // Asserted at once with div_rst, released by div itself, so the edges seen in reset
    // load the words of the reference domain.
    assign hold_n = rst_n && !div_rst;

    sync_bit release_sync (.clk(div), .rst_n(hold_n), .d(1'b1), .q(div_rst_n));

    // CANCEL PATH
    frac_modulator modulator (
        .div(div), .rst_n(div_rst_n), .fraction(fraction), .y(y), .excess(excess)
    );

    ratio_decode decode (
        .div(div), .rst_n(div_rst_n), .n_int(n_int), .y(y), .p(p_register)
    );

    requantizer requant (
        .div(div), .rst_n(div_rst_n), .excess(excess), .c(c)
    );

    dac_encoder encoder (
        .div(div), .rst_n(div_rst_n), .cancel_en(cancel_en), .c(c), .code(code_register),
        .sign(sign_register)
    );

    // TRIM
    // The tag is taken on the edges seen in reset, so a release never reloads the seeds.
    always_ff @(posedge div) begin
        if (!div_rst_n) last_tag <= seed_tag;
        else if (seed_tag != last_tag) last_tag <= seed_tag;
    end

    lms_trim trim (
        .div(div), .rst_n(div_rst_n), .run(lms_run), .fraction_zero(fraction == '0),
        .step_shift(step_shift), .seed_up(seed_up), .seed_dn(seed_dn),
        .seed_load(seed_tag != last_tag), .excess(excess), .c(c), .residue(residue),
        .sample(sample_register), .trim_up(trim_up), .trim_dn(trim_dn), .cal_fail(cal_fail)
    );

    // EDGE COUNT
    // Counts from the first edge after release, and crosses as Gray code.
    always_ff @(posedge div or negedge hold_n) begin
        if (!hold_n) begin
            edge_count <= '0;
            edge_gray <= '0;
        end else begin
            edge_count <= edge_count + 8'd1;
            edge_gray <= (edge_count + 8'd1) ^ ((edge_count + 8'd1) >> 1);
        end
    end

    // OUTPUTS
    // Until the first edges have reset the registers, the divider gets the reset word.
    assign p = div_rst_n ? p_register : n_int;
    assign code = div_rst_n ? code_register : '0;
    assign sign = div_rst_n && sign_register;
    assign sample = div_rst_n && sample_register;
endmodule
