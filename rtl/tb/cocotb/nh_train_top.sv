// Training testbench top

`timescale 1ps / 1ps

module nh_train_top;

    localparam time PERIOD = 4000;

    logic CLK250 = 1'b0;
    logic RST_N = 1'b0;
    logic [19:0] WORD = '0;
    logic [3:0] REG_ADDR = '0;
    logic REG_WE = 1'b0;
    logic [31:0] REG_WDATA = '0;
    logic [31:0] REG_RDATA;
    logic WLO;
    logic WHI;
    logic CLK125;
    logic [9:0] D;
    logic CAL_EN;
    logic [1:0] WSEL;
    logic [4:0] RNGP;
    logic [4:0] RNGN;
    logic [4:0] RNGS;
    logic [23:0] MODE;

    nh_tx_logic dut (.*);
    nh_zcal_model model (.*);

    always #(PERIOD / 2) CLK250 = ~CLK250;

endmodule
