// Two-flop synchroniser

module nh_sync2 (
    input  logic CLK,
    input  logic RST_N,
    input  logic IN,
    output logic OUT
);

    logic meta;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            meta <= 1'b0;
            OUT <= 1'b0;
        end else begin
            meta <= IN;
            OUT <= meta;
        end
    end

endmodule
