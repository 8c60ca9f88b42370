// Register block

module nh_regs #(
    parameter logic [31:0] ID_VALUE = 32'h4E48_0001,
    parameter logic [11:0] SETTLE_RESET = 12'd1250,
    parameter logic [19:0] TIMEOUT_RESET = 20'h20000
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [3:0]  ADDR,
    input  logic        WE,
    input  logic [31:0] WDATA,
    output logic [31:0] RDATA,
    input  logic        BUSY,
    input  logic        CAL_DONE,
    input  logic        CAL_FAIL,
    input  logic        TIMEOUT,
    input  logic        RANGE_END,
    input  logic [2:0]  STATE,
    input  logic [1:0]  WSEL,
    input  logic [4:0]  FOUND_P,
    input  logic [4:0]  FOUND_N,
    input  logic [4:0]  FOUND_S,
    input  logic [4:0]  RNGP,
    input  logic [4:0]  RNGN,
    input  logic [4:0]  RNGS,
    input  logic        WLO_SYNC,
    input  logic        WHI_SYNC,
    input  logic        LOAD_MODES,
    output logic        START,
    output logic        PRBS_EN,
    output logic [11:0] SETTLE_CYCLES,
    output logic [19:0] TIMEOUT_CYCLES,
    output logic [23:0] MODE_WORD
);

    localparam logic [3:0] ADDR_ID = 4'h0;
    localparam logic [3:0] ADDR_CTRL = 4'h1;
    localparam logic [3:0] ADDR_STATUS = 4'h2;
    localparam logic [3:0] ADDR_CAL = 4'h3;
    localparam logic [3:0] ADDR_MODE0 = 4'h4;
    localparam logic [3:0] ADDR_MODE1 = 4'h5;
    localparam logic [3:0] ADDR_TIMING = 4'h6;

    logic [15:0] mode0;
    logic [7:0] mode1;
    logic write_ctrl;
    logic apply;
    logic [31:0] read_value;

    // Strobes go straight from the bus to the sequencer, so that the read after
    // a START write already sees the restart.
    assign write_ctrl = WE && ADDR == ADDR_CTRL;
    assign START = write_ctrl && WDATA[0];
    assign apply = write_ctrl && WDATA[2];

    // Writable registers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            PRBS_EN <= 1'b0;
            mode0 <= '0;
            mode1 <= '0;
            SETTLE_CYCLES <= SETTLE_RESET;
            TIMEOUT_CYCLES <= TIMEOUT_RESET;
        end else if (WE) begin
            case (ADDR)
                // A write that carries a strobe can set PRBS_EN but never clears it
                ADDR_CTRL: PRBS_EN <= WDATA[1] || ((WDATA[0] || WDATA[2]) && PRBS_EN);
                ADDR_MODE0: mode0 <= WDATA[15:0];
                ADDR_MODE1: mode1 <= WDATA[7:0];
                ADDR_TIMING: begin
                    SETTLE_CYCLES <= WDATA[11:0];
                    TIMEOUT_CYCLES <= WDATA[31:12];
                end
                default: ;
            endcase
        end
    end

    // Mode codes for the data path, zero from START until CAL_DONE
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) MODE_WORD <= '0;
        else if (START || !CAL_DONE) MODE_WORD <= '0;
        else if (LOAD_MODES || apply) MODE_WORD <= {mode1, mode0};
    end

    // Read back, undefined addresses as zero
    always_comb begin
        read_value = '0;
        case (ADDR)
            ADDR_ID: read_value = ID_VALUE;
            ADDR_CTRL: read_value[1] = PRBS_EN;
            ADDR_STATUS: read_value = {18'd0, WSEL, 1'b0, STATE, 3'd0, RANGE_END, TIMEOUT,
                                       CAL_FAIL, CAL_DONE, BUSY};
            ADDR_CAL: read_value = {WHI_SYNC, WLO_SYNC, RNGS, RNGN, RNGP, FOUND_S, FOUND_N,
                                    FOUND_P};
            ADDR_MODE0: read_value[15:0] = mode0;
            ADDR_MODE1: read_value[7:0] = mode1;
            ADDR_TIMING: read_value = {TIMEOUT_CYCLES, SETTLE_CYCLES};
            default: ;
        endcase
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) RDATA <= '0;
        else RDATA <= read_value;
    end

endmodule
