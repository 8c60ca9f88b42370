// Self-checking testbench of the lane logic

`timescale 1ps / 1ps

module nh_tx_logic_tb;

    localparam time PERIOD = 4000;
    localparam time WORD_PERIOD = 2 * PERIOD;
    localparam time SETTLE_TIME = 1250 * WORD_PERIOD;
    localparam logic [31:0] ID_VALUE = 32'h4E48_0001;
    localparam logic [15:0] MODE0_VALUE = 16'hAAA5;
    localparam logic [7:0] MODE1_VALUE = 8'hFF;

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

    string scenario;
    int checks = 0;
    int failures = 0;
    bit unreachable = 0;
    bit flagged = 0;
    int found [3];
    logic [4:0] codes [3];
    logic [31:0] value;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s at %0t ps", scenario, message, $time);
        end
    endtask

    // Register access on the word clock
    task automatic write_reg(input logic [3:0] address, input logic [31:0] data);
        @(negedge CLK125);
        REG_ADDR = address;
        REG_WDATA = data;
        REG_WE = 1'b1;
        @(negedge CLK125);
        REG_WE = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [31:0] data);
        @(negedge CLK125);
        REG_ADDR = address;
        @(negedge CLK125);
        data = REG_RDATA;
    endtask

    // Write a register, read it back and check the value read
    task automatic write_read(input logic [3:0] address, input logic [31:0] data,
                              input logic [31:0] expected, input string name, input string when);
        string suffix = "";
        if (when != "") suffix = {" ", when};
        write_reg(address, data);
        read_reg(address, value);
        check(value == expected, $sformatf("%s reads %h%s", name, value, suffix));
    endtask

    // One access a word clock, called back to back from a falling edge of CLK125
    task automatic access(input bit write, input logic [3:0] address, input logic [31:0] data,
                          output logic [31:0] read);
        REG_WE = write;
        REG_ADDR = address;
        REG_WDATA = data;
        @(negedge CLK125);
        REG_WE = 1'b0;
        read = REG_RDATA;
    endtask

    task automatic wait_words(input int count);
        repeat (count) @(posedge CLK125);
    endtask

    // Wait for the sequencer to leave calibration, or give up
    task automatic wait_calibration(input int max_words, output logic [31:0] status);
        int waited;
        waited = 0;
        do begin
            wait_words(1000);
            waited += 1000;
            read_reg(4'h2, status);
        end while (status[0] && waited < max_words);
    endtask

    // Monitors: code steps, settle waits and slices off until CAL_DONE
    time last_change = 0;
    logic [4:0] previous [3] = '{5'd16, 5'd16, 5'd16};
    bit seen_done = 0;

    always @(posedge CAL_EN or WSEL) last_change = $time;

    logic [4:0] now [3];
    int moved;
    bit done_before = 0;

    // A restart and a failure put every code back to mid-scale at once
    always @(RNGP or RNGN or RNGS) begin
        now[0] = RNGP;
        now[1] = RNGN;
        now[2] = RNGS;
        moved = 0;
        for (int line = 0; line < 3; line++) begin
            if (now[line] !== previous[line]) begin
                moved++;
                if (CAL_EN && RST_N && dut.seq.state != 3'd1) begin
                    // Compare as integers, so that a wrap from 31 to 0 is a jump
                    check(int'(now[line]) - int'(previous[line]) == 1
                          || int'(previous[line]) - int'(now[line]) == 1,
                          $sformatf("line %0d jumped from %0d to %0d", line, previous[line],
                                    now[line]));
                    check($time - last_change >= SETTLE_TIME,
                          $sformatf("line %0d stepped %0t ps after the last change", line,
                                    $time - last_change));
                end
            end
        end
        check(moved <= 1 || !CAL_EN || dut.seq.state == 3'd1, "two codes moved at once");
        for (int line = 0; line < 3; line++) previous[line] = now[line];
        last_change = $time;
    end

    // Words as D sends them. D holds a low half in the CLK250 cycle after
    // CLK125 falls, and the high half in the next one.
    logic [9:0] low_half;
    logic [23:0] low_mode;
    logic [23:0] word_mode = '0;
    bit have_low = 0;
    bit capture = 0;
    logic [19:0] sent [$];

    always @(negedge CLK250) begin
        if (!RST_N) begin
            have_low = 0;
        end else if (!CLK125) begin
            low_half = D;
            low_mode = MODE;
            have_low = 1;
        end else if (have_low) begin
            if (MODE !== low_mode || MODE !== word_mode)
                check(MODE === low_mode, $sformatf("MODE changed from %h to %h inside a word at D",
                                                   low_mode, MODE));
            word_mode = MODE;
            if (capture) sent.push_back({D, low_half});
            have_low = 0;
        end
    end

    // MODE changes only on the CLK250 edge that starts a word at D
    time word_start = 0;
    always @(posedge CLK250) if (CLK125) word_start = $time;
    always @(MODE) begin
        if (RST_N) check($time == word_start, "MODE changed away from a word start at D");
    end

    // PRBS7 by its recurrence, seed of seven ones first
    bit prbs_bits [127];
    initial begin
        for (int index = 0; index < 127; index++)
            prbs_bits[index] = (index < 7) ? 1'b1 : prbs_bits[index - 6] ^ prbs_bits[index - 7];
    end

    function automatic logic [19:0] prbs_word(int index);
        logic [19:0] word;
        for (int bit_index = 0; bit_index < 20; bit_index++)
            word[bit_index] = prbs_bits[(20 * index + bit_index) % 127];
        return word;
    endfunction

    // Check the captured words: user words, and PRBS7 from its seed word on
    // with nothing left out across the gaps
    task automatic check_stream(input logic [19:0] user_word, output int prbs_count,
                                output int gap_count, output bit whole);
        int index;
        index = 0;
        prbs_count = 0;
        gap_count = 0;
        whole = 0;
        while (index < sent.size() && sent[index] == user_word) index++;
        for (; index < sent.size(); index++) begin
            if (sent[index] == user_word) begin
                gap_count++;
            end else if (sent[index] !== prbs_word(prbs_count)) begin
                check(0, $sformatf("word %0d of the traffic is %05h, PRBS7 word %0d is %05h",
                                   index, sent[index], prbs_count, prbs_word(prbs_count)));
                return;
            end else begin
                prbs_count++;
            end
        end
        whole = 1;
    endtask

    // Slices off from the second word clock edge after CAL_DONE falls
    always @(posedge CLK125) begin
        if (dut.cal_done) seen_done = 1;
        if (RST_N && !dut.cal_done && !done_before && MODE !== '0)
            check(0, $sformatf("slices driving (MODE %h) without CAL_DONE", MODE));
        done_before = dut.cal_done;
    end

    // Calibrate and judge the end against the table
    task automatic calibrate(input int max_words, output logic [31:0] status);
        write_reg(4'h4, {16'd0, MODE0_VALUE});
        write_reg(4'h5, {24'd0, MODE1_VALUE});
        write_reg(4'h1, 32'h1);
        wait_words(4);
        read_reg(4'h2, status);
        check(status[0], "BUSY not set after START");
        wait_calibration(max_words, status);
    endtask

    task automatic expect_done(input logic [31:0] status);
        logic [31:0] cal;
        check(status[1:0] == 2'b10, $sformatf("calibration did not end in CAL_DONE, STATUS %h",
                                              status));
        check(status[3:2] == 2'b00, $sformatf("failure flag with a good RCAL, STATUS %h", status));
        read_reg(4'h3, cal);
        codes = '{cal[4:0], cal[9:5], cal[14:10]};
        for (int line = 0; line < 3; line++) begin
            check(codes[line] == found[line], $sformatf("line %0d found %0d, table %0d", line,
                                                         codes[line], found[line]));
            check(model.lookup(line, codes[line]) == 2'b00,
                  $sformatf("line %0d left outside its window at code %0d", line, codes[line]));
        end
        check(cal[19:15] == RNGP && cal[24:20] == RNGN && cal[29:25] == RNGS,
              "CAL tracked codes differ from the range outputs");
        wait_words(2);
        check(MODE == {MODE1_VALUE, MODE0_VALUE}, $sformatf("MODE %h after CAL_DONE", MODE));
        check(CAL_EN, "CAL_EN low after CAL_DONE");
    endtask

    task automatic expect_failed(input logic [31:0] status);
        flagged = status[3:2] != 2'b00 && !status[1];
        check(flagged, $sformatf("unreachable RCAL did not end flagged, STATUS %h", status));
        check(!seen_done, "CAL_DONE seen with an unreachable RCAL");
        check(MODE == '0, $sformatf("slices not off after a failure, MODE %h", MODE));
        check(!CAL_EN && RNGP == 5'd16 && RNGN == 5'd16 && RNGS == 5'd16,
              "loops not parked after a failure");
    endtask

    // Registers: identifier, undefined addresses, read back, APPLY
    task automatic register_checks();
        read_reg(4'h0, value);
        check(value == ID_VALUE, $sformatf("ID reads %h", value));
        read_reg(4'h6, value);
        check(value == {20'h20000, 12'd1250}, $sformatf("TIMING resets to %h", value));
        read_reg(4'h2, value);
        check(value == 32'h0000_3000, $sformatf("STATUS after reset %h", value));
        for (int address = 7; address < 16; address++) begin
            write_reg(address[3:0], 32'hFFFF_FFFF);
            read_reg(address[3:0], value);
            check(value == '0, $sformatf("undefined register %h reads %h", address, value));
        end
        write_read(4'h4, 32'hFFFF_FFFF, 32'h0000_FFFF, "MODE0", "");
        write_read(4'h5, 32'hFFFF_FFFF, 32'h0000_00FF, "MODE1", "");
        read_reg(4'h0, value);
        check(value == ID_VALUE, "ID changed by writes elsewhere");
        write_reg(4'h0, 32'h0);
        read_reg(4'h0, value);
        check(value == ID_VALUE, "ID is writable");
        write_reg(4'h1, 32'h4);
        wait_words(2);
        check(MODE == '0, "APPLY before CAL_DONE drove the slices");
        write_read(4'h1, 32'h2, 32'h2, "CTRL", "with PRBS_EN set");
        write_read(4'h1, 32'h4, 32'h2, "CTRL", "after APPLY alone");
        write_read(4'h1, 32'h0, 32'h0, "CTRL", "after a write of zero");
        write_read(4'h1, 32'h6, 32'h2, "CTRL", "after APPLY with PRBS_EN");
        write_reg(4'h1, 32'h0);
    endtask

    task automatic apply_checks();
        write_reg(4'h4, 32'h0000_5555);
        wait_words(4);
        check(MODE == {MODE1_VALUE, MODE0_VALUE}, "MODE0 write reached the slices without APPLY");
        write_reg(4'h1, 32'h4);
        wait_words(2);
        check(MODE == {MODE1_VALUE, 16'h5555}, $sformatf("MODE %h after APPLY", MODE));
    endtask

    // Drift during traffic: the pull-up line warms past its window, the pull-down
    // line drifts the other way by a few codes
    task automatic drift_checks();
        logic [31:0] status;
        logic [4:0] before_n;
        int steps_p;
        logic [4:0] last_p;
        before_n = RNGN;
        last_p = RNGP;
        steps_p = 0;
        for (int unit = 1; unit <= 40 && RNGP != 5'd31; unit++) begin
            model.shift[0] = unit;
            if (unit <= 3) model.shift[1] = -unit;
            wait_words(10 * 1250);
            check(int'(RNGP) - int'(last_p) <= 1 && RNGP >= last_p,
                  $sformatf("pull-up code moved from %0d to %0d in one drift unit", last_p, RNGP));
            if (RNGP != last_p) steps_p++;
            last_p = RNGP;
        end
        check(RNGP == 5'd31, $sformatf("pull-up code stopped at %0d", RNGP));
        check(steps_p >= 10, $sformatf("pull-up code stepped only %0d times", steps_p));
        check(model.lookup(1, RNGN) == 2'b00, $sformatf("pull-down line outside at %0d", RNGN));
        check(RNGN < before_n, $sformatf("pull-down code did not follow, %0d", RNGN));
        for (int unit = 41; unit <= 42; unit++) begin
            model.shift[0] = unit;
            wait_words(10 * 1250);
        end
        read_reg(4'h2, status);
        check(status[4], $sformatf("RANGE_END not set at the end of range, STATUS %h", status));
        check(status[1] && !status[2] && !status[3], $sformatf("flags after drift %h", status));
        check(RNGP == 5'd31, "pull-up code left the end of its range");
        check(MODE == {MODE1_VALUE, MODE0_VALUE}, "slices stopped driving at RANGE_END");
        check(CAL_EN, "loops disabled at RANGE_END");
    endtask

    // Back-to-back accesses, START among them
    task automatic bus_checks();
        logic [31:0] read;
        logic [31:0] status;
        @(negedge CLK125);
        access(0, 4'h2, '0, read);
        check(read[1:0] == 2'b10, $sformatf("STATUS %h before the accesses", read));
        access(1, 4'h4, 32'h0000_1234, read);
        access(0, 4'h4, '0, read);
        check(read == 32'h0000_1234, $sformatf("MODE0 reads %h right after its write", read));
        access(1, 4'h4, {16'd0, MODE0_VALUE}, read);
        access(1, 4'h6, {20'h30000, 12'd1400}, read);
        access(0, 4'h4, '0, read);
        check(read == {16'd0, MODE0_VALUE}, $sformatf("MODE0 reads %h after a write", read));
        access(0, 4'h6, '0, read);
        check(read == {20'h30000, 12'd1400}, $sformatf("TIMING reads %h after a write", read));
        access(1, 4'h6, {20'h20000, 12'd1250}, read);
        access(1, 4'h7, 32'hFFFF_FFFF, read);
        access(0, 4'h7, '0, read);
        check(read == '0, $sformatf("undefined register 7 reads %h after a write", read));
        access(0, 4'h0, '0, read);
        check(read == ID_VALUE, $sformatf("ID reads %h between accesses", read));
        access(0, 4'h3, '0, read);
        check(read[19:15] == RNGP && read[24:20] == RNGN && read[29:25] == RNGS,
              $sformatf("CAL reads %h between accesses", read));
        access(1, 4'h1, 32'h1, read);
        access(0, 4'h2, '0, read);
        check(read == 32'h0000_0101, $sformatf("STATUS reads %h right after START", read));
        access(0, 4'h6, '0, read);
        check(read == {20'h20000, 12'd1250}, $sformatf("TIMING reads %h after START", read));
        access(0, 4'h2, '0, read);
        check(read[4:0] == 5'b00001, $sformatf("STATUS reads %h two words after START", read));
        wait_calibration(400_000, status);
        expect_done(status);
    endtask

    // PRBS_EN through CTRL, strobes during traffic, then a stop and a restart
    task automatic prbs_checks();
        logic [31:0] value;
        int prbs_count;
        int gap_count;
        bit whole;
        sent.delete();
        capture = 1;
        write_reg(4'h1, 32'h2);
        wait_words(20);
        write_reg(4'h1, 32'h4);
        read_reg(4'h1, value);
        check(value == 32'h2, $sformatf("CTRL reads %h after APPLY", value));
        wait_words(20);
        write_reg(4'h1, 32'h1);
        read_reg(4'h1, value);
        check(value == 32'h2, $sformatf("CTRL reads %h after START", value));
        wait_words(20);
        write_reg(4'h1, 32'h0);
        wait_words(10);
        write_reg(4'h1, 32'h2);
        wait_words(20);
        capture = 0;
        check_stream(WORD, prbs_count, gap_count, whole);
        if (whole) begin
            check(prbs_count >= 80, $sformatf("only %0d PRBS7 words sent", prbs_count));
            check(gap_count >= 8 && gap_count <= 14,
                  $sformatf("%0d user words sent while PRBS_EN was low", gap_count));
        end
    endtask

    // New mode codes during traffic, compared against D by the monitors
    task automatic mode_checks();
        logic [15:0] codes [4] = '{16'h5555, 16'hAAAA, 16'h9669, MODE0_VALUE};
        write_reg(4'h1, 32'h2);
        for (int round = 0; round < 4; round++) begin
            write_reg(4'h4, {16'd0, codes[round]});
            wait_words(3);
            write_reg(4'h1, 32'h4);
            wait_words(2);
            check(MODE == {MODE1_VALUE, codes[round]},
                  $sformatf("MODE %h after APPLY of %h", MODE, codes[round]));
        end
    endtask

    // Both window bits high, in the search and then in tracking
    task automatic window_fault_checks();
        logic [31:0] status;
        logic [14:0] held;
        model.stuck_line = 1;
        calibrate(400_000, status);
        check(status[2] && !status[3] && !status[1],
              $sformatf("both bits high in the search gave STATUS %h", status));
        check(!seen_done, "CAL_DONE with both bits high");
        check(MODE == '0 && !CAL_EN, "slices or loops left on after the fault");

        model.stuck_line = -1;
        calibrate(400_000, status);
        expect_done(status);
        model.stuck_line = 1;
        for (int waited = 0; WSEL != 2'd1 && waited < 5000; waited++) wait_words(1);
        check(WSEL == 2'd1, "tracking never selected VCN");
        held = {RNGS, RNGN, RNGP};
        for (int sample = 0; sample < 60; sample++) begin
            wait_words(125);
            if (WSEL != 2'd1 || {RNGS, RNGN, RNGP} != held) begin
                check(0, $sformatf("tracking took both bits high as inside, WSEL %0d, codes %0d %0d %0d",
                                   WSEL, RNGP, RNGN, RNGS));
                break;
            end
        end
        read_reg(4'h3, status);
        check(status[31:30] == 2'b11, $sformatf("CAL reads %h with both bits high", status));
        read_reg(4'h2, status);
        check(status[4:0] == 5'b00010, $sformatf("STATUS %h with both bits high in tracking",
                                                 status));
        check(MODE == {MODE1_VALUE, MODE0_VALUE}, "slices stopped driving on the fault");

        model.stuck_line = -1;
        for (int waited = 0; WSEL == 2'd1 && waited < 3 * 1250; waited += 50) wait_words(50);
        check(WSEL != 2'd1, "tracking stayed on VCN after the fault cleared");
        check({RNGS, RNGN, RNGP} == held, "codes moved after the fault cleared");
        read_reg(4'h2, status);
        check(status[4:0] == 5'b00010, $sformatf("STATUS %h after the fault cleared", status));
    endtask

    // START while the codes follow a drift
    task automatic start_tracking_checks();
        logic [31:0] read;
        logic [31:0] status;
        logic [4:0] before_p;
        write_reg(4'h1, 32'h2);
        before_p = RNGP;
        model.shift[0] = 2;
        for (int waited = 0; RNGP != before_p + 5'd2 && waited < 200; waited++) wait_words(500);
        check(RNGP == before_p + 5'd2, $sformatf("pull-up code %0d did not track", RNGP));

        // Restart from the undrifted table, so that the search ends on its codes
        @(negedge CLK125);
        model.shift[0] = 0;
        access(1, 4'h1, 32'h1, read);
        access(0, 4'h2, '0, read);
        check(read == 32'h0000_0101, $sformatf("STATUS reads %h right after START", read));
        access(0, 4'h1, '0, read);
        check(read == 32'h2, $sformatf("CTRL reads %h after START", read));
        wait_words(1);
        check(MODE == '0, $sformatf("slices still driving after START, MODE %h", MODE));
        check(CAL_EN && WSEL == 2'd0 && RNGP == 5'd16 && RNGN == 5'd16 && RNGS == 5'd16,
              "search did not restart from mid-scale");
        wait_calibration(400_000, status);
        expect_done(status);
    endtask

    initial begin
        logic [31:0] status;
        int found_codes [36];
        logic [4:0] found_mem [36];
        string path;

        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "+scenario=NAME needed");
        if (!$value$plusargs("found=%s", path)) $fatal(1, "+found=FILE needed");
        $readmemh(path, found_mem);
        for (int line = 0; line < 3; line++) found[line] = found_mem[model.case_index * 3 + line];
        if (found_mem[model.case_index * 3 + 2] === 5'bx) $fatal(1, "%s is short", path);
        if ($value$plusargs("unreachable=%d", unreachable)) ;
        $display("nh_tx_logic_tb: scenario %s, case %0d, table codes %0d %0d %0d", scenario,
                 model.case_index, found[0], found[1], found[2]);

        repeat (8) @(negedge CLK250);
        RST_N = 1'b1;
        wait_words(4);

        // Branch with if, because Icarus 13 compares a string case label as a
        // vector and runs the wrong branch without stopping.
        if (scenario == "calibrate") begin
            calibrate(400_000, status);
            if (unreachable) expect_failed(status);
            else expect_done(status);
        end else if (scenario == "registers") begin
            register_checks();
            calibrate(400_000, status);
            expect_done(status);
            apply_checks();
        end else if (scenario == "drift") begin
            calibrate(400_000, status);
            expect_done(status);
            drift_checks();
        end else if (scenario == "reset") begin
            // Reset in the middle of the search
            write_reg(4'h1, 32'h1);
            wait_words(6 * 1250);
            read_reg(4'h2, status);
            check(status[0], "not calibrating when reset is applied");
            @(negedge CLK250);
            RST_N = 1'b0;
            #(200_000);
            check(!CAL_EN && WSEL == 2'b11 && MODE == '0, "outputs not reset during reset");
            check(RNGP == 5'd16 && RNGN == 5'd16 && RNGS == 5'd16, "codes not at mid-scale");
            @(negedge CLK250);
            RST_N = 1'b1;
            wait_words(4);
            read_reg(4'h2, status);
            check(status == 32'h0000_3000, $sformatf("STATUS after reset %h", status));
            seen_done = 0;
            calibrate(400_000, status);
            expect_done(status);
        end else if (scenario == "timeout") begin
            // An overall time-out shorter than the search
            write_reg(4'h6, {20'd6000, 12'd1250});
            calibrate(400_000, status);
            check(status == 32'h0000_360C, $sformatf("STATUS %h after the time-out", status));
            check(status[3] && !status[1], $sformatf("no TIMEOUT, STATUS %h", status));
            check(status[2], $sformatf("CAL_FAIL not set with TIMEOUT, STATUS %h", status));
            check(!seen_done, "CAL_DONE despite the time-out");
            check(MODE == '0 && !CAL_EN, "slices or loops left on after the time-out");
        end else if (scenario == "chatter") begin
            // A shunt line that never settles inside, ended by the default time-out
            model.chatter_code = found[2];
            model.chatter = 1'b1;
            calibrate(400_000, status);
            check(status[3] && !status[1], $sformatf("no TIMEOUT, STATUS %h", status));
            check(status[2], $sformatf("CAL_FAIL not set with TIMEOUT, STATUS %h", status));
            check(!seen_done, "CAL_DONE while the shunt line chatters");
            check(MODE == '0 && !CAL_EN, "slices or loops left on after the time-out");
        end else if (scenario == "bus") begin
            calibrate(400_000, status);
            expect_done(status);
            bus_checks();
        end else if (scenario == "prbs") begin
            WORD = 20'hFFFFF;
            calibrate(400_000, status);
            expect_done(status);
            prbs_checks();
        end else if (scenario == "mode_boundary") begin
            calibrate(400_000, status);
            expect_done(status);
            mode_checks();
        end else if (scenario == "window_fault") begin
            window_fault_checks();
        end else if (scenario == "start_tracking") begin
            calibrate(400_000, status);
            expect_done(status);
            start_tracking_checks();
        end else begin
            $fatal(1, "unknown scenario %s", scenario);
        end

        $display("RESULT scenario=%s case=%0d checks=%0d failures=%0d unreachable=%0d flagged=%0d",
                 scenario, model.case_index, checks, failures, unreachable, flagged);
        $finish;
    end

endmodule
