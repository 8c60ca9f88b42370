// Transmitter lane logic

module nh_tx_logic (
    input  logic        CLK250,
    input  logic        RST_N,
    input  logic [19:0] WORD,
    input  logic [3:0]  REG_ADDR,
    input  logic        REG_WE,
    input  logic [31:0] REG_WDATA,
    output logic [31:0] REG_RDATA,
    input  logic        WLO,
    input  logic        WHI,
    output logic        CLK125,
    output logic [9:0]  D,
    output logic        CAL_EN,
    output logic [1:0]  WSEL,
    output logic [4:0]  RNGP,
    output logic [4:0]  RNGN,
    output logic [4:0]  RNGS,
    output logic [23:0] MODE
);

    logic reset_hold;
    logic [1:0] reset_sync;
    logic rst_n_word;
    logic wlo_sync;
    logic whi_sync;
    logic start;
    logic prbs_en;
    logic [11:0] settle_cycles;
    logic [19:0] timeout_cycles;
    logic [4:0] found_p;
    logic [4:0] found_n;
    logic [4:0] found_s;
    logic busy;
    logic cal_done;
    logic cal_fail;
    logic timeout;
    logic range_end;
    logic load_modes;
    logic [23:0] mode_word;
    logic [2:0] state;

    // Data path, which makes the word clock
    nh_tx_data data (
        .CLK250(CLK250),
        .RST_N(RST_N),
        .PRBS_EN(prbs_en),
        .WORD(WORD),
        .MODE_WORD(mode_word),
        .CLK125(CLK125),
        .D(D),
        .MODE(MODE)
    );

    // Clear the word side from a CLK250 flop as well, because CLK125 stops in
    // reset and a reset held from power-up gives the word-side flops no edge.
    always_ff @(posedge CLK250 or negedge RST_N) begin
        if (!RST_N) reset_hold <= 1'b0;
        else reset_hold <= 1'b1;
    end

    // Synchronise reset release to the word clock
    always_ff @(posedge CLK125 or negedge reset_hold) begin
        if (!reset_hold) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n_word = reset_sync[1];

    // Window bits come from the comparator with no clock of their own
    nh_sync2 sync_wlo (.CLK(CLK125), .RST_N(rst_n_word), .IN(WLO), .OUT(wlo_sync));
    nh_sync2 sync_whi (.CLK(CLK125), .RST_N(rst_n_word), .IN(WHI), .OUT(whi_sync));

    nh_regs regs (
        .CLK(CLK125),
        .RST_N(rst_n_word),
        .ADDR(REG_ADDR),
        .WE(REG_WE),
        .WDATA(REG_WDATA),
        .RDATA(REG_RDATA),
        .BUSY(busy),
        .CAL_DONE(cal_done),
        .CAL_FAIL(cal_fail),
        .TIMEOUT(timeout),
        .RANGE_END(range_end),
        .STATE(state),
        .WSEL(WSEL),
        .FOUND_P(found_p),
        .FOUND_N(found_n),
        .FOUND_S(found_s),
        .RNGP(RNGP),
        .RNGN(RNGN),
        .RNGS(RNGS),
        .WLO_SYNC(wlo_sync),
        .WHI_SYNC(whi_sync),
        .LOAD_MODES(load_modes),
        .START(start),
        .PRBS_EN(prbs_en),
        .SETTLE_CYCLES(settle_cycles),
        .TIMEOUT_CYCLES(timeout_cycles),
        .MODE_WORD(mode_word)
    );

    nh_cal_seq seq (
        .CLK(CLK125),
        .RST_N(rst_n_word),
        .START(start),
        .SETTLE_CYCLES(settle_cycles),
        .TIMEOUT_CYCLES(timeout_cycles),
        .WLO_SYNC(wlo_sync),
        .WHI_SYNC(whi_sync),
        .CAL_EN(CAL_EN),
        .WSEL(WSEL),
        .RNGP(RNGP),
        .RNGN(RNGN),
        .RNGS(RNGS),
        .FOUND_P(found_p),
        .FOUND_N(found_n),
        .FOUND_S(found_s),
        .BUSY(busy),
        .CAL_DONE(cal_done),
        .CAL_FAIL(cal_fail),
        .TIMEOUT(timeout),
        .RANGE_END(range_end),
        .LOAD_MODES(load_modes),
        .STATE(state)
    );

endmodule
