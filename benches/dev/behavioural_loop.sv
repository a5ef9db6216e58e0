// Behavioural divider, PFD and DAC drive around the loop logic, for the development loop only.
`timescale 1ps/1ps
module behavioural_loop #(
    parameter int N_INT = 19,
    parameter int FRACTION = 13107,
    parameter int CANCEL_EN = 1,
    parameter int M_DAC = 2,
    parameter int RESET_DELAY = 200
) (
    // d_cosim gives the first node of its list to the leftmost bit, so the ranges ascend
    input  logic [0:2] in,  // vco, ref, rst_n
    output logic [0:9] out  // sign, cells 0 to 6, dn, up
);
    logic vco, ref_clk, rst_n;
    assign vco = in[0];
    assign ref_clk = in[1];
    assign rst_n = in[2];

    // DIVIDER
    logic [4:0] p, p_latched;
    logic [6:0] code, code_latched;
    logic sign, sign_latched;
    logic div;
    int count;
    int pulse_count;
    logic dac_pulse;

    initial begin
        div = 0;
        count = 0;
        p_latched = 5'(N_INT);
        dac_pulse = 0;
        pulse_count = 0;
        code_latched = 0;
        sign_latched = 0;
    end

    always @(posedge vco) begin
        if (!rst_n) begin
            count <= 0;
            div <= 0;
            p_latched <= 5'(N_INT);
            dac_pulse <= 0;
        end else begin
            if (count == p_latched - 1) begin
                count <= 0;
                div <= 1;
                p_latched <= p;
                code_latched <= code;
                sign_latched <= sign;
                dac_pulse <= 1;
                pulse_count <= 0;
            end else begin
                count <= count + 1;
                if (count == p_latched / 2) div <= 0;
                if (dac_pulse) begin
                    pulse_count <= pulse_count + 1;
                    if (pulse_count == M_DAC - 1) dac_pulse <= 0;
                end
            end
        end
    end

    // LOOP LOGIC
    // the logic's reset is synchronous, so its first div edge resets it, as in the transistor loop
    logic armed = 0;
    logic [4:0] p_logic;
    logic [6:0] code_logic;
    logic sign_logic;
    always @(posedge div) armed <= 1;
    assign p = (rst_n && armed) ? p_logic : 5'(N_INT);
    assign code = (rst_n && armed) ? code_logic : 7'd0;
    assign sign = (rst_n && armed) ? sign_logic : 1'b0;
    cancel_path logic_core (
        .div(div), .rst_n(rst_n && armed), .n_int(5'(N_INT)), .fraction(16'(FRACTION)), .cancel_en(1'(CANCEL_EN)),
        .p(p_logic), .code(code_logic), .sign(sign_logic)
    );

    // PHASE DETECTOR
    logic up, dn, clear;
    initial begin
        up = 0;
        dn = 0;
    end
    always @(posedge ref_clk or posedge clear) if (clear) up <= 0; else if (rst_n) up <= 1;
    always @(posedge div or posedge clear) if (clear) dn <= 0; else dn <= 1;
    assign #(RESET_DELAY) clear = up & dn;

    // OUTPUTS
    logic [6:0] cells;
    assign cells = dac_pulse ? code_latched : 7'd0;
    assign out[0] = sign_latched;
    for (genvar i = 0; i < 7; i++) begin : cell_outputs
        assign out[1 + i] = cells[i];
    end
    assign out[8] = dn;
    assign out[9] = up;
endmodule
