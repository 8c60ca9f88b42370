// Calibration model from the window table

`timescale 1ps / 1ps

module nh_zcal_model #(
    parameter int CASES = 12,
    parameter time LOOP_SETTLE = 4_500_003,
    parameter time COMPARATOR_DELAY = 2_000_001
) (
    input  logic       CAL_EN,
    input  logic [1:0] WSEL,
    input  logic [4:0] RNGP,
    input  logic [4:0] RNGN,
    input  logic [4:0] RNGS,
    output logic       WLO,
    output logic       WHI
);

    localparam logic [1:0] PAST_STRONG = 2'b10;

    // Bits {WHI, WLO} by case, line and code
    logic [1:0] windows [CASES * 96];
    int case_index = 0;

    // Drift in codes per line, and a shunt line that never settles inside
    int shift [3] = '{0, 0, 0};
    logic chatter = 1'b0;
    logic [4:0] chatter_code = 5'd16;

    // A comparator that asserts both bits while this line is selected
    int stuck_line = -1;

    logic [1:0] target [3];
    logic [1:0] shown [3];
    logic [1:0] selected;

    function automatic logic [1:0] lookup(int line, int code);
        int index;
        index = code - shift[line];
        if (index < 0) index = 0;
        if (index > 31) index = 31;
        return windows[case_index * 96 + line * 32 + index];
    endfunction

    initial begin
        string path;
        int cases;
        logic [1:0] last;
        if (!$value$plusargs("windows=%s", path)) $fatal(1, "nh_zcal_model needs +windows=FILE");
        if (!$value$plusargs("cases=%d", cases) || cases < 1 || cases > CASES)
            $fatal(1, "nh_zcal_model needs +cases=N, 1 to %0d", CASES);
        $readmemh(path, windows, 0, cases * 96 - 1);

        // Copy the last word first, because Icarus 13 finds an array word with
        // a computed index unknown inside $isunknown even when it is known.
        last = windows[cases * 96 - 1];
        if ($isunknown(last)) $fatal(1, "%s is short", path);
        if ($value$plusargs("case_index=%d", case_index) && case_index >= cases)
            $fatal(1, "case_index %0d out of range", case_index);
    end

    // Settled bits of each line; a disabled loop parks at full drive
    always_comb begin
        target[0] = CAL_EN ? lookup(0, RNGP) : PAST_STRONG;
        target[1] = CAL_EN ? lookup(1, RNGN) : PAST_STRONG;
        target[2] = CAL_EN ? lookup(2, RNGS) : PAST_STRONG;
        if (CAL_EN && chatter) target[2] = (RNGS <= chatter_code) ? 2'b10 : 2'b01;
    end

    // Each line follows its code after the loop has settled
    for (genvar line = 0; line < 3; line++) begin : loops
        initial shown[line] = PAST_STRONG;
        always @(target[line]) shown[line] <= #(LOOP_SETTLE) target[line];
    end

    // Comparator output, late by its own delay and held low while disabled
    always_comb begin
        if (WSEL == 2'b11) selected = 2'b00;
        else if (int'(WSEL) == stuck_line) selected = 2'b11;
        else selected = shown[WSEL];
    end

    logic [1:0] compared = 2'b00;
    always @(selected) compared <= #(COMPARATOR_DELAY) selected;

    assign WLO = CAL_EN && compared[0];
    assign WHI = CAL_EN && compared[1];

endmodule
