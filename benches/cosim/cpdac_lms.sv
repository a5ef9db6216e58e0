// Divider-clock logic stepped edge by edge, with the comparator's residue read from the bench on sample cycles.
`timescale 1ns/1ps
module cpdac_lms #(
    parameter int N_INT = 19,
    parameter int FRACTION = 13107,  // signed, alpha = FRACTION / 65536
    parameter int STEP_SHIFT = 6,
    parameter int SEED_UP = 32,
    parameter int SEED_DN = 32,
    parameter int EDGES = 4096       // divider edges after release
);
    localparam int STDIN = 32'h8000_0000;
    localparam int RESET_EDGES = 4;

    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic residue = 1'b0;
    logic div_rst_n;
    logic [4:0] p;
    logic [6:0] code;
    logic sign, sample, cal_fail;
    logic [5:0] trim_up, trim_dn;
    logic [7:0] edge_gray;
    int answer;
    int found;

    divider_logic logic_core (
        .div(div), .rst_n(rst_n), .div_rst(1'b0), .div_rst_n(div_rst_n), .n_int(5'(N_INT)),
        .fraction(16'(FRACTION)), .cancel_en(1'b1), .lms_run(1'b1), .step_shift(4'(STEP_SHIFT)),
        .seed_up(6'(SEED_UP)), .seed_dn(6'(SEED_DN)), .seed_tag(1'b0), .residue(residue),
        .p(p), .code(code), .sign(sign), .sample(sample), .trim_up(trim_up), .trim_dn(trim_dn),
        .cal_fail(cal_fail), .edge_gray(edge_gray)
    );

    // EDGES
    // One line a divider edge, written half a period after it: the logic's outputs, the requantizer's code and
    // the trim's s (2^-18 ring periods) as they stand before the next edge, and whether the residue of the
    // sample just chosen will be used. On a sample line the bench answers with the comparator's residue, which
    // is held until the next sample, as the comparator holds it.
    initial begin
        repeat (RESET_EDGES) begin
            #10 div = 1'b1;
            #10 div = 1'b0;
        end
        rst_n = 1'b1;
        for (int edge_index = 0; edge_index < EDGES; edge_index++) begin
            #10 div = 1'b1;
            #10 div = 1'b0;
            $display("edge %0d s %0d c %0d p %0d code %0d sign %0d sample %0d used %0d trim_up %0d trim_dn %0d cal_fail %0d",
                     edge_index, logic_core.trim.s, logic_core.trim.c, p, code, sign, sample,
                     logic_core.trim.chosen_valid, trim_up, trim_dn, cal_fail);
            $fflush();
            if (sample) begin
                found = $fscanf(STDIN, "%d", answer);
                if (found != 1) begin
                    $display("error: no residue for the sample at edge %0d", edge_index);
                    $fatal(1);
                end
                residue = answer[0];
            end
        end
        $display("done trim_up %0d trim_dn %0d", trim_up, trim_dn);
        $finish;
    end
endmodule
