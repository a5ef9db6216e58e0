// Loop logic of the synthesizer: registers, sequencer, lock detection and divider-clock logic.
module synth_logic (
    input  logic        ref_clk,      // 50 MHz reference, also the APB clock
    input  logic        rst_n,        // asynchronous assert, released synchronously inside
    input  logic        psel, penable, pwrite,
    input  logic [7:0]  paddr,        // byte address, word aligned
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready, pslverr,
    input  logic        div,          // divider output, clock of the divider domain
    input  logic [11:0] count,        // vcocount; stable while win is low
    input  logic        residue,      // sign of a sample cycle's net charge on C2: 1 = positive (vcp rose)
    output logic        bias_en, en, pfd_en, pre,
    output logic [7:0]  tap,
    output logic        div_rst,      // holds the divider; released on a reference edge
    output logic        win, clr,
    output logic [5:0]  band, icp, trim_up, trim_dn,
    output logic        mdac4,
    output logic [4:0]  p,            // divide ratio of the next period, divider domain
    output logic [6:0]  code,         // DAC cells as rtl/dac_encoder.sv
    output logic        sign,
    output logic        sample,       // the coming reference cycle is a sample cycle (LMS, iso)
    output logic        locked, lock_lost, cal_fail, search_fail
);
    localparam int CONFIG_WIDTH = 5 + 16 + 1 + 1 + 4 + 6 + 6 + 1;
    localparam int TRIM_WIDTH = 6 + 6 + 1;

    logic ref_rst_n;

    // register fields
    logic enable, standby, go, cancel_en, lms_en, band_manual;
    logic [4:0] n_int;
    logic [15:0] fraction;
    logic divide_written, trim_written;
    logic [5:0] band_request, seed_up, seed_dn;
    logic [7:0] lock_window;
    logic [11:0] overspeed;
    logic [3:0] step_shift;
    logic [15:0] gain_target;

    // sequencer and lock detector
    logic armed, research, slip_while_locked;
    logic icp_write;
    logic [5:0] icp_code;
    logic search_start;
    logic [7:0] standby_tap;
    logic [3:0] state_code;

    // reference side of the trims
    logic [5:0] trim_up_ref, trim_dn_ref;
    logic [5:0] seed_up_word, seed_dn_word;
    logic seed_tag;
    logic cal_fail_ref;

    // crossings
    logic [CONFIG_WIDTH-1:0] config_ref, config_div;
    logic [TRIM_WIDTH-1:0] trims_div, trims_ref;
    logic trims_loaded;
    logic div_rst_n;
    logic [4:0] n_int_div;
    logic [15:0] fraction_div;
    logic cancel_en_div, lms_run_div, seed_tag_div;
    logic [3:0] step_shift_div;
    logic [5:0] seed_up_div, seed_dn_div;
    logic [5:0] trim_up_div, trim_dn_div;
    logic cal_fail_div;
    logic [7:0] edge_gray;

    // RESET
    sync_bit reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

    // REGISTERS
    apb_regs registers (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .standby(standby), .go(go), .cancel_en(cancel_en), .lms_en(lms_en),
        .mdac4(mdac4), .band_manual(band_manual), .n_int(n_int), .fraction(fraction),
        .divide_written(divide_written), .band_request(band_request),
        .seed_up(seed_up), .seed_dn(seed_dn), .trim_written(trim_written),
        .lock_window(lock_window), .overspeed(overspeed), .step_shift(step_shift),
        .gain_target(gain_target),
        .band(band), .icp(icp), .icp_write(icp_write), .icp_write_band(band), .icp_write_code(icp_code),
        .locked(locked), .slip_while_locked(slip_while_locked), .cal_fail(cal_fail_ref),
        .search_fail(search_fail), .state(state_code), .standby_tap(standby_tap),
        .trim_up(trim_up_ref), .trim_dn(trim_dn_ref), .lock_lost(lock_lost)
    );

    // SEQUENCER
    sequencer control (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .enable(enable), .standby(standby), .go(go), .divide_written(divide_written),
        .band_manual(band_manual), .band_request(band_request), .n_int(n_int), .fraction(fraction),
        .gain_target(gain_target), .overspeed(overspeed),
        .locked(locked), .research(research), .armed(armed),
        .count(count), .bias_en(bias_en), .en(en), .pfd_en(pfd_en), .pre(pre), .tap(tap),
        .div_rst(div_rst), .win(win), .clr(clr), .band(band),
        .icp_write(icp_write), .icp_code(icp_code), .search_start(search_start),
        .search_fail(search_fail), .standby_tap(standby_tap), .state_code(state_code)
    );

    // LOCK DETECTION
    lock_detect detector (
        .clk(ref_clk), .rst_n(ref_rst_n), .armed(armed), .div_gray(edge_gray), .window(lock_window),
        .locked(locked), .slip(), .slip_while_locked(slip_while_locked), .research(research)
    );

    // TRIMS ON THE REFERENCE SIDE
    // The trims in use follow the divider domain and are reloaded by TRIM writes. The
    // seeds sent to the divider domain are the trims in use while it is held, so a
    // restart continues from where the trim stood.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            trim_up_ref <= 6'd32;
            trim_dn_ref <= 6'd32;
            seed_up_word <= 6'd32;
            seed_dn_word <= 6'd32;
            seed_tag <= 1'b0;
            cal_fail_ref <= 1'b0;
        end else begin
            if (trim_written) begin
                trim_up_ref <= seed_up;
                trim_dn_ref <= seed_dn;
                seed_up_word <= seed_up;
                seed_dn_word <= seed_dn;
                seed_tag <= !seed_tag;
            end else begin
                if (trims_loaded && !div_rst) begin
                    trim_up_ref <= trims_ref[12:7];
                    trim_dn_ref <= trims_ref[6:1];
                end
                if (div_rst) begin
                    seed_up_word <= trim_up_ref;
                    seed_dn_word <= trim_dn_ref;
                end
            end

            if (search_start) cal_fail_ref <= 1'b0;
            else if (trims_loaded && trims_ref[0]) cal_fail_ref <= 1'b1;
        end
    end

    assign trim_up = trim_up_ref;
    assign trim_dn = trim_dn_ref;
    assign cal_fail = cal_fail_ref;

    // CROSSINGS
    assign config_ref = {n_int, fraction, cancel_en, lms_en && cancel_en && locked, step_shift,
                         seed_up_word, seed_dn_word, seed_tag};

    word_handshake #(.WIDTH(CONFIG_WIDTH)) config_crossing (
        .source_clk(ref_clk), .source_rst_n(ref_rst_n), .source_word(config_ref), .bypass(div_rst),
        .held(),
        .destination_clk(div), .destination_rst_n(div_rst_n), .destination_word(config_div),
        .loaded()
    );

    assign {n_int_div, fraction_div, cancel_en_div, lms_run_div, step_shift_div,
            seed_up_div, seed_dn_div, seed_tag_div} = config_div;

    assign trims_div = {trim_up_div, trim_dn_div, cal_fail_div};

    word_handshake #(.WIDTH(TRIM_WIDTH), .RESET_VALUE({6'd32, 6'd32, 1'b0})) trim_crossing (
        .source_clk(div), .source_rst_n(div_rst_n), .source_word(trims_div), .bypass(1'b0),
        .held(),
        .destination_clk(ref_clk), .destination_rst_n(ref_rst_n), .destination_word(trims_ref),
        .loaded(trims_loaded)
    );

    // DIVIDER DOMAIN
    divider_logic divider_domain (
        .div(div), .rst_n(ref_rst_n), .div_rst(div_rst), .div_rst_n(div_rst_n),
        .n_int(n_int_div), .fraction(fraction_div), .cancel_en(cancel_en_div), .lms_run(lms_run_div),
        .step_shift(step_shift_div), .seed_up(seed_up_div), .seed_dn(seed_dn_div),
        .seed_tag(seed_tag_div), .residue(residue),
        .p(p), .code(code), .sign(sign), .sample(sample),
        .trim_up(trim_up_div), .trim_dn(trim_dn_div), .cal_fail(cal_fail_div), .edge_gray(edge_gray)
    );
endmodule
