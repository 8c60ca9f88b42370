// Source and mode switch testbench of the data path

`timescale 1ps / 1ps

module nh_tx_data_switch_tb;

    localparam time PERIOD = 4000;

    logic CLK250 = 1'b0;
    logic RST_N = 1'b0;
    logic PRBS_EN = 1'b0;
    logic [19:0] WORD = 20'hFFFFF;
    logic [23:0] MODE_WORD = '0;
    logic CLK125;
    logic [9:0] D;
    logic [23:0] MODE;

    int cycles;
    int prbs_on;
    int prbs_off;
    int prbs_again;
    int mode_at;
    int dump;
    int words = 0;

    nh_tx_data dut (.*);

    always #(PERIOD / 2) CLK250 = ~CLK250;

    // Drive the inputs as word clock flops would, just after the rising edge
    always @(posedge CLK125) begin
        if (RST_N) begin
            words++;
            #1;
            if (words == prbs_on) PRBS_EN = 1'b1;
            if (words == prbs_off) PRBS_EN = 1'b0;
            if (words == prbs_again) PRBS_EN = 1'b1;
            if (words == mode_at) MODE_WORD = 24'hAAA5A5;
        end
    end

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 64;
        if (!$value$plusargs("prbs_on=%d", prbs_on)) prbs_on = 4;
        if (!$value$plusargs("prbs_off=%d", prbs_off)) prbs_off = -1;
        if (!$value$plusargs("prbs_again=%d", prbs_again)) prbs_again = -1;
        if (!$value$plusargs("mode_at=%d", mode_at)) mode_at = 6;
        dump = $fopen("switch.txt", "w");
        if (dump == 0) $fatal(1, "cannot open switch.txt");

        // Hold reset for four clocks
        $display("nh_tx_data_switch_tb: PRBS_EN at word %0d, off at %0d, on again at %0d",
                 prbs_on, prbs_off, prbs_again);
        $display("nh_tx_data_switch_tb: MODE_WORD at word %0d", mode_at);
        repeat (4) @(negedge CLK250);
        RST_N = 1'b1;

        // Record D, MODE and CLK125 a quarter period after every rising edge
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge CLK250);
            #(PERIOD / 4);
            $fdisplay(dump, "%0d %03h %06h %b", cycle, D, MODE, CLK125);
        end

        $fclose(dump);
        $display("nh_tx_data_switch_tb: %0d cycles written", cycles);
        $finish;
    end

endmodule
