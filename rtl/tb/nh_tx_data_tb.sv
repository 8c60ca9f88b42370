// Replay testbench of the data path

`timescale 1ps / 1ps

module nh_tx_data_tb;

    localparam time PERIOD = 4000;
    localparam int MAX_WORDS = 4096;

    logic CLK250 = 1'b0;
    logic RST_N = 1'b0;
    logic PRBS_EN = 1'b1;
    logic [19:0] WORD = '0;
    logic [23:0] MODE_WORD = '0;
    logic CLK125;
    logic [9:0] D;
    logic [23:0] MODE;

    logic [19:0] words [MAX_WORDS];
    int word_count = 0;
    int word_index = 0;
    int cycles;
    int dump;
    string dump_path;
    string words_path;

    nh_tx_data dut (.*);

    always #(PERIOD / 2) CLK250 = ~CLK250;

    // Step to the next user word after each word clock edge. The gate on RST_N
    // skips the X to 0 step of CLK125 at reset, which counts as a falling edge.
    always @(negedge CLK125) begin
        if (RST_N && word_count > 0) begin
            word_index = (word_index + 1) % word_count;
            WORD = words[word_index];
        end
    end

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 64;
        if (!$value$plusargs("dump=%s", dump_path)) dump_path = "d_words.txt";

        // Load user words, which replace the PRBS
        if ($value$plusargs("words=%s", words_path)) begin
            if (!$value$plusargs("word_count=%d", word_count) || word_count < 1
                || word_count > MAX_WORDS)
                $fatal(1, "+words needs +word_count between 1 and %0d", MAX_WORDS);
            $readmemh(words_path, words, 0, word_count - 1);
            PRBS_EN = 1'b0;
            WORD = words[0];
        end

        dump = $fopen(dump_path, "w");
        if (dump == 0) $fatal(1, "cannot open %s", dump_path);

        // Hold reset for four clocks
        $display("nh_tx_data_tb: reset, PRBS_EN=%0b", PRBS_EN);
        repeat (4) @(negedge CLK250);

        // Test each output on its own, because Icarus 13 takes the branch of
        // if ($isunknown({a, b})) even when the concatenation is known.
        if ($isunknown(D) || $isunknown(CLK125))
            $fatal(1, "outputs unknown in reset: D=%b CLK125=%b", D, CLK125);
        RST_N = 1'b1;

        // Record D a quarter period after every rising edge
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge CLK250);
            #(PERIOD / 4);
            $fdisplay(dump, "%0d %03h", cycle, D);
        end

        $fclose(dump);
        $display("nh_tx_data_tb: %0d cycles written to %s", cycles, dump_path);
        $finish;
    end

endmodule
