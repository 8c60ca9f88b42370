// 20:10 stage

module nh_ser20to10 (
    input  logic        CLK250,
    input  logic        RST_N,
    input  logic        LOAD,
    input  logic [19:0] WORD,
    output logic [9:0]  D
);

    logic [9:0] upper;

    // Send the low half on LOAD, the high half one cycle later
    always_ff @(posedge CLK250 or negedge RST_N) begin
        if (!RST_N) begin
            D <= '0;
            upper <= '0;
        end else if (LOAD) begin
            D <= WORD[9:0];
            upper <= WORD[19:10];
        end else begin
            D <= upper;
        end
    end

endmodule
