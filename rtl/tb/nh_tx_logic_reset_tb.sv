// Reset testbench of the lane logic

`timescale 1ps / 1ps

module nh_tx_logic_reset_tb;

    localparam time PERIOD = 4000;
    localparam int OUTPUTS = 9;

    logic CLK250 = 1'b0;
    logic RST_N = 1'b0;
    logic [19:0] WORD = 20'h5A5A5;
    logic [3:0] REG_ADDR = 4'h2;
    logic REG_WE = 1'b0;
    logic [31:0] REG_WDATA = '0;
    logic [31:0] REG_RDATA;
    logic WLO = 1'b0;
    logic WHI = 1'b0;
    logic CLK125;
    logic [9:0] D;
    logic CAL_EN;
    logic [1:0] WSEL;
    logic [4:0] RNGP;
    logic [4:0] RNGN;
    logic [4:0] RNGS;
    logic [23:0] MODE;

    nh_tx_logic dut (.*);

    always #(PERIOD / 2) CLK250 = ~CLK250;

    string names [OUTPUTS] = '{"REG_RDATA", "CLK125", "D", "CAL_EN", "WSEL", "RNGP", "RNGN",
                               "RNGS", "MODE"};
    bit unknown [OUTPUTS];
    int samples = 0;

    // Test each output on its own, because Icarus takes the branch of
    // if ($isunknown({a, b})) even when the concatenation is known.
    task automatic sample();
        samples++;
        if ($isunknown(REG_RDATA)) unknown[0] = 1;
        if ($isunknown(CLK125)) unknown[1] = 1;
        if ($isunknown(D)) unknown[2] = 1;
        if ($isunknown(CAL_EN)) unknown[3] = 1;
        if ($isunknown(WSEL)) unknown[4] = 1;
        if ($isunknown(RNGP)) unknown[5] = 1;
        if ($isunknown(RNGN)) unknown[6] = 1;
        if ($isunknown(RNGS)) unknown[7] = 1;
        if ($isunknown(MODE)) unknown[8] = 1;
    endtask

    initial begin
        int count;

        // Hold reset for four clocks, then sample through reset and after it
        $display("nh_tx_logic_reset_tb: reset");
        repeat (4) @(negedge CLK250);
        repeat (8) begin
            sample();
            @(negedge CLK250);
        end
        RST_N = 1'b1;
        $display("nh_tx_logic_reset_tb: released");

        // Walk the register addresses
        for (int cycle = 0; cycle < 400; cycle++) begin
            REG_ADDR = cycle[5:2];
            @(negedge CLK250);
            sample();
        end

        // Reset again in the middle of traffic
        REG_WE = 1'b1;
        REG_ADDR = 4'h1;
        REG_WDATA = 32'h3;
        @(negedge CLK125);
        REG_WE = 1'b0;
        REG_ADDR = 4'h2;
        repeat (40) @(negedge CLK250);
        RST_N = 1'b0;
        repeat (8) begin
            @(negedge CLK250);
            sample();
        end

        count = 0;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (unknown[index]) begin
                count++;
                $display("UNKNOWN %s", names[index]);
            end
        end
        $display("RESET samples=%0d unknown_outputs=%0d", samples, count);
        $finish;
    end

endmodule
