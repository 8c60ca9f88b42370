// Transmit data path

module nh_tx_data (
    input  logic        CLK250,
    input  logic        RST_N,
    input  logic        PRBS_EN,
    input  logic [19:0] WORD,
    input  logic [23:0] MODE_WORD,
    output logic        CLK125,
    output logic [9:0]  D,
    output logic [23:0] MODE
);

    logic [1:0] reset_sync;
    logic rst_n_sync;
    logic [19:0] prbs_word;
    logic [19:0] word_q;
    logic [19:0] payload;
    logic prbs_on;

    // Synchronise reset release to CLK250
    always_ff @(posedge CLK250 or negedge RST_N) begin
        if (!RST_N) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n_sync = reset_sync[1];

    // Divide CLK250 into the word clock
    always_ff @(posedge CLK250 or negedge rst_n_sync) begin
        if (!rst_n_sync) CLK125 <= 1'b0;
        else CLK125 <= ~CLK125;
    end

    // Word sources
    nh_prbs7 prbs (
        .CLK(CLK125),
        .RST_N(rst_n_sync),
        .EN(PRBS_EN),
        .WORD(prbs_word)
    );

    // Register the source select along with the words, so that the first word
    // sent after PRBS_EN rises is the generator's next one, not its held one.
    always_ff @(posedge CLK125 or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            word_q <= '0;
            prbs_on <= 1'b0;
        end else begin
            word_q <= WORD;
            prbs_on <= PRBS_EN;
        end
    end

    assign payload = prbs_on ? prbs_word : word_q;

    // CLK125 high marks the CLK250 cycle in which the word has settled, so the
    // 20:10 stage takes it there, half a word period after launch.
    nh_ser20to10 ser (
        .CLK250(CLK250),
        .RST_N(rst_n_sync),
        .LOAD(CLK125),
        .WORD(payload),
        .D(D)
    );

    // Take the mode codes with the low half of a word, so that a slice changes
    // its mode between words as D sees them, not between the two halves.
    always_ff @(posedge CLK250 or negedge rst_n_sync) begin
        if (!rst_n_sync) MODE <= '0;
        else if (CLK125) MODE <= MODE_WORD;
    end

endmodule
