module sequencer_hold;
    localparam logic [4:0] BIAS_CYCLES = 5'd16;      // bias start-up
    localparam logic [4:0] PRECHARGE_CYCLES = 5'd24; // precharge hold
    localparam logic [4:0] WAKE_CYCLES = 5'd4;
endmodule
