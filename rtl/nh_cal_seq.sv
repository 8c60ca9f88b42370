// Bring-up sequencer

module nh_cal_seq #(
    parameter logic [11:0] MIN_SETTLE = 12'd1250
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic [11:0] SETTLE_CYCLES,
    input  logic [19:0] TIMEOUT_CYCLES,
    input  logic        WLO_SYNC,
    input  logic        WHI_SYNC,
    output logic        CAL_EN,
    output logic [1:0]  WSEL,
    output logic [4:0]  RNGP,
    output logic [4:0]  RNGN,
    output logic [4:0]  RNGS,
    output logic [4:0]  FOUND_P,
    output logic [4:0]  FOUND_N,
    output logic [4:0]  FOUND_S,
    output logic        BUSY,
    output logic        CAL_DONE,
    output logic        CAL_FAIL,
    output logic        TIMEOUT,
    output logic        RANGE_END,
    output logic        LOAD_MODES,
    output logic [2:0]  STATE
);

    localparam logic [4:0] MID_SCALE = 5'd16;
    localparam logic [4:0] TOP_CODE = 5'd31;
    localparam logic [1:0] NONE_SELECTED = 2'b11;

    typedef enum logic [2:0] {
        IDLE        = 3'd0,
        ENABLE      = 3'd1,
        CAL_WAIT    = 3'd2,
        CAL_READ    = 3'd3,
        TRACK_WAIT  = 3'd4,
        TRACK_WATCH = 3'd5,
        FAILED      = 3'd6
    } state_t;

    state_t state;
    logic [1:0] selected;
    logic [1:0] inside_count;
    logic [11:0] timer;
    logic [19:0] elapsed;
    logic [4:0] stepped;
    logic step_up;
    logic step_now;
    logic watch_up;
    logic [11:0] settle;
    logic [1:0] next_selected;
    logic [4:0] line_code;
    logic at_top;
    logic at_bottom;
    logic calibrating;
    logic expired;
    logic watched_bit;
    logic fail_now;
    logic in_window;
    logic both_high;

    // Wait at least MIN_SETTLE, twice the loops' settling time
    assign settle = (SETTLE_CYCLES < MIN_SETTLE) ? MIN_SETTLE : SETTLE_CYCLES;

    // Current line and its code
    assign next_selected = (selected == 2'd2) ? 2'd0 : selected + 2'd1;
    assign line_code = (selected == 2'd0) ? RNGP : (selected == 2'd1) ? RNGN : RNGS;
    assign stepped = step_up ? line_code + 5'd1 : line_code - 5'd1;
    assign at_top = (line_code == TOP_CODE);
    assign at_bottom = (line_code == 5'd0);
    assign calibrating = (state == ENABLE) || (state == CAL_WAIT) || (state == CAL_READ);
    assign expired = calibrating && (elapsed >= TIMEOUT_CYCLES);

    // Window bits
    assign in_window = !WHI_SYNC && !WLO_SYNC;
    assign both_high = WHI_SYNC && WLO_SYNC;

    // Fail when a range is used up with its line still outside, or when
    // both limits are asserted at once, which no healthy comparator gives.
    assign fail_now = (state == CAL_READ) && (both_high || (WHI_SYNC && at_top)
                                               || (WLO_SYNC && at_bottom));
    assign watched_bit = watch_up ? (WHI_SYNC && !WLO_SYNC) : (WLO_SYNC && !WHI_SYNC);

    // Step the selected code, up on WHI and down on WLO
    always_comb begin
        step_now = 1'b0;
        step_up = WHI_SYNC;
        if (!START && !expired) begin
            if (state == CAL_READ)
                step_now = (WHI_SYNC != WLO_SYNC) && !(WHI_SYNC && at_top)
                           && !(WLO_SYNC && at_bottom);
            if (state == TRACK_WATCH) begin
                step_up = watch_up;
                step_now = watched_bit && timer == '0 && !(watch_up && at_top)
                           && !(!watch_up && at_bottom);
            end
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= IDLE;
            selected <= NONE_SELECTED;
            inside_count <= 2'd0;
            timer <= '0;
            elapsed <= '0;
            RNGP <= MID_SCALE;
            RNGN <= MID_SCALE;
            RNGS <= MID_SCALE;
            FOUND_P <= MID_SCALE;
            FOUND_N <= MID_SCALE;
            FOUND_S <= MID_SCALE;
            watch_up <= 1'b0;
            CAL_EN <= 1'b0;
            CAL_DONE <= 1'b0;
            CAL_FAIL <= 1'b0;
            TIMEOUT <= 1'b0;
            RANGE_END <= 1'b0;
            LOAD_MODES <= 1'b0;
        end else begin
            LOAD_MODES <= 1'b0;
            if (timer != '0) timer <= timer - 12'd1;
            if (calibrating && elapsed != '1) elapsed <= elapsed + 20'd1;

            if (START) begin
                // Restart from mid-scale with the slices off
                state <= ENABLE;
                selected <= 2'd0;
                inside_count <= 2'd0;
                timer <= settle;
                elapsed <= '0;
                RNGP <= MID_SCALE;
                RNGN <= MID_SCALE;
                RNGS <= MID_SCALE;
                CAL_EN <= 1'b1;
                CAL_DONE <= 1'b0;
                CAL_FAIL <= 1'b0;
                TIMEOUT <= 1'b0;
                RANGE_END <= 1'b0;
            end else if (expired || fail_now) begin
                // Record the codes, then park the loops with the slices off
                state <= FAILED;
                TIMEOUT <= expired;
                CAL_FAIL <= 1'b1;
                FOUND_P <= RNGP;
                FOUND_N <= RNGN;
                FOUND_S <= RNGS;
                RNGP <= MID_SCALE;
                RNGN <= MID_SCALE;
                RNGS <= MID_SCALE;
                CAL_EN <= 1'b0;
                selected <= NONE_SELECTED;
            end else begin
                if (step_now) begin
                    case (selected)
                        2'd0: RNGP <= stepped;
                        2'd1: RNGN <= stepped;
                        default: RNGS <= stepped;
                    endcase
                end

                case (state)
                    ENABLE, CAL_WAIT: begin
                        if (timer == '0) state <= CAL_READ;
                    end

                    CAL_READ: begin
                        if (in_window) begin
                            // Line inside, done once three lines in a row are
                            if (inside_count == 2'd2) begin
                                state <= TRACK_WAIT;
                                CAL_DONE <= 1'b1;
                                LOAD_MODES <= 1'b1;
                                FOUND_P <= RNGP;
                                FOUND_N <= RNGN;
                                FOUND_S <= RNGS;
                            end else begin
                                state <= CAL_WAIT;
                                inside_count <= inside_count + 2'd1;
                            end
                            selected <= next_selected;
                            timer <= settle;
                        end else begin
                            state <= CAL_WAIT;
                            inside_count <= 2'd0;
                            timer <= settle;
                        end
                    end

                    // Both bits high is a comparator fault, not a line inside.
                    // Hold every code and read the same line again.
                    TRACK_WAIT: begin
                        if (timer == '0) begin
                            timer <= settle;
                            if (in_window) begin
                                selected <= next_selected;
                            end else if (!both_high) begin
                                state <= TRACK_WATCH;
                                watch_up <= WHI_SYNC;
                            end
                        end
                    end

                    TRACK_WATCH: begin
                        if (!watched_bit) begin
                            // Watched bit gone early, so read again, on the next line if inside
                            state <= TRACK_WAIT;
                            if (in_window) selected <= next_selected;
                            timer <= settle;
                        end else if (timer == '0) begin
                            state <= TRACK_WAIT;
                            timer <= settle;
                            if (!step_now) begin
                                // Hold the end code and keep the slices driving
                                RANGE_END <= 1'b1;
                                selected <= next_selected;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    assign WSEL = selected;
    assign BUSY = calibrating;
    assign STATE = state;

endmodule
