// PRBS7 word generator

module nh_prbs7 #(
    parameter int WIDTH = 20,
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic             CLK,
    input  logic             RST_N,
    input  logic             EN,
    output logic [WIDTH-1:0] WORD
);

    logic [6:0] state;
    logic [6:0] chain [WIDTH + 1];
    logic [WIDTH-1:0] word_next;

    // Unroll x^7 + x^6 + 1 over one word, oldest bit out first
    assign chain[0] = state;
    for (genvar i = 0; i < WIDTH; i++) begin : unroll
        assign word_next[i] = chain[i][6];
        assign chain[i + 1] = {chain[i][5:0], chain[i][6] ^ chain[i][5]};
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= SEED;
            WORD <= '0;
        end else if (EN) begin
            state <= chain[WIDTH];
            WORD <= word_next;
        end
    end

endmodule
