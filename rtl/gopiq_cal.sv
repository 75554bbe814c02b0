// =============================================================================
// gopiq_cal.sv  Sign-sign calibration logic and code stepper
// =============================================================================
`timescale 1ns / 1ps

module gopiq_cal #(
    parameter int HOLD_CLOCKS    = 16,
    parameter int SETTLE_CLOCKS  = 8,
    parameter int TIMEOUT_CLOCKS = 40000,
    parameter int QUIET_WINDOWS  = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [1:0]        period,
    input  logic              si,
    input  logic              sq,
    input  logic              ssum,
    input  logic              sdiff,
    output logic [5:0]        gcode,
    output logic [5:0]        pcode,
    output logic              calmode,
    output logic              hold,
    output logic              done,
    output logic              fail,
    output logic signed [13:0] phase_count,
    output logic signed [13:0] gain_count
);

    localparam logic [5:0] MID_CODE    = 6'b100000;
    localparam logic [5:0] TOP_CODE    = 6'd63;
    localparam logic [5:0] COARSE_STEP = 6'd4;

    // Sign table
    localparam int GAIN_DIRECTION  = -1;    // a positive gain count lowers gcode
    localparam int PHASE_DIRECTION = +1;    // a positive phase count raises pcode

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        STOPPED,
        STEP,
        DONE
    } state_t;

    typedef enum logic [1:0] {
        COARSE,
        UNIT,
        FOUND
    } mode_t;

    state_t      state;
    logic [4:0]  hold_timer;
    logic [3:0]  settle_timer;
    logic [11:0] sample_count;
    logic [11:0] period_samples;
    logic [11:0] coarse_samples, unit_samples;
    logic [11:0] band, unit_band;
    logic [1:0]  setting;
    logic [15:0] run_clocks;
    logic [1:0]  quiet_windows;
    logic        alarm;

    wire  [1:0]       coarse;
    wire  [1:0]       confirmed;
    wire  [1:0]       pushed;
    wire  [1:0][5:0]  codes;
    wire  [1:0][11:0] sizes;

    logic time_up;
    logic full_scale;
    logic no_tone;
    logic step;

    // Detection
    // A set phase bit means sign(I) and sign(Q) disagree; a set gain bit
    // means |Q| > |I|.
    logic phase_error;
    logic gain_error;

    assign phase_error = si ^ sq;
    assign gain_error  = ssum ^ sdiff;

    // Window table
    // The coarse column holds while either code is still coarse.
    always_comb begin
        case (setting)
            //                                           coarse    unit
            2'd0:    {coarse_samples, unit_samples} = {12'd32,   12'd32};
            2'd1:    {coarse_samples, unit_samples} = {12'd800,  12'd800};
            2'd2:    {coarse_samples, unit_samples} = {12'd800,  12'd1600};
            default: {coarse_samples, unit_samples} = {12'd800,  12'd2400};
        endcase
    end

    assign period_samples = coarse != 2'b00 ? coarse_samples : unit_samples;

    // Null band
    // Counts within samples / 400 of zero read as the null, because decision
    // noise flips a sample or two near each crossing.
    always_comb begin
        case (period_samples)
            12'd800:  band = 12'd2;
            12'd1600: band = 12'd4;
            12'd2400: band = 12'd6;
            default:  band = 12'd0;
        endcase
        case (unit_samples)
            12'd800:  unit_band = 12'd2;
            12'd1600: unit_band = 12'd4;
            12'd2400: unit_band = 12'd6;
            default:  unit_band = 12'd0;
        endcase
    end

    // Hold timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold       <= 1'b1;
            hold_timer <= '0;
        end else if (hold) begin
            if (hold_timer == 5'(HOLD_CLOCKS - 1))
                hold <= 1'b0;
            else
                hold_timer <= hold_timer + 5'd1;
        end
    end

    // Freeze conditions
    assign time_up    = run_clocks == 16'(TIMEOUT_CLOCKS - 1);
    assign full_scale = sizes[0] == period_samples || sizes[1] == period_samples;
    assign no_tone    = full_scale && quiet_windows == 2'(QUIET_WINDOWS - 1);
    assign step       = state == STEP && !time_up && !no_tone;

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            calmode       <= 1'b0;
            settle_timer  <= '0;
            sample_count  <= '0;
            setting       <= 2'd0;
            run_clocks    <= '0;
            quiet_windows <= '0;
            done          <= 1'b0;
            alarm         <= 1'b0;
        end else if (state == IDLE) begin
            if (start) begin
                calmode <= 1'b1;
                if (!hold) begin
                    state        <= SETTLE;
                    setting      <= period;
                    settle_timer <= '0;
                    run_clocks   <= '0;
                end
            end
        end else if (state == SETTLE || state == COUNT || state == STEP) begin
            if (time_up) begin
                state   <= DONE;
                calmode <= 1'b0;
                done    <= 1'b1;
                alarm   <= 1'b1;
            end else begin
                run_clocks <= run_clocks + 16'd1;
                case (state)
                    SETTLE: begin
                        if (settle_timer == 4'(SETTLE_CLOCKS - 1)) begin
                            state        <= COUNT;
                            sample_count <= '0;
                        end else begin
                            settle_timer <= settle_timer + 4'd1;
                        end
                    end
                    COUNT: begin
                        // The 32-sample test setting counts once and never steps
                        if (sample_count == period_samples - 1 && setting == 2'd0)
                            state <= STOPPED;
                        else if (sample_count == period_samples - 1)
                            state <= STEP;
                        sample_count <= sample_count + 12'd1;
                    end
                    STEP: begin
                        quiet_windows <= full_scale ? quiet_windows + 2'd1 : 2'd0;
                        if (no_tone || confirmed == 2'b11) begin
                            state   <= DONE;
                            calmode <= 1'b0;
                            done    <= 1'b1;
                            alarm   <= no_tone;
                        end else begin
                            state        <= SETTLE;
                            settle_timer <= '0;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // Accumulators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_count <= '0;
            gain_count  <= '0;
        end else if (state == COUNT) begin
            phase_count <= phase_error ? phase_count + 14'sd1 : phase_count - 14'sd1;
            gain_count  <= gain_error  ? gain_count  + 14'sd1 : gain_count  - 14'sd1;
        end else if (state == SETTLE) begin
            phase_count <= '0;
            gain_count  <= '0;
        end
    end

    // -------------------------------------------------------------------------
    // Code search, gain (0) and phase (1)
    // -------------------------------------------------------------------------
    for (genvar k = 0; k < 2; k++) begin : trim
        localparam int DIRECTION = k == 0 ? GAIN_DIRECTION : PHASE_DIRECTION;

        mode_t       mode;
        logic [5:0]  code;
        logic        fail_latch;
        logic        last_up, last_down;
        logic [5:0]  previous_code;
        logic [11:0] previous_size;
        logic        below_known, above_known, zero_known;
        logic [5:0]  below_code, above_code, zero_low, zero_high;
        logic [11:0] below_size, above_size;

        mode_t       mode_next;
        logic [5:0]  code_next;
        logic        fail_next;
        logic        last_up_next, last_down_next;
        logic [5:0]  previous_code_next;
        logic [11:0] previous_size_next;
        logic        below_known_next, above_known_next, zero_known_next;
        logic [5:0]  below_code_next, above_code_next, zero_low_next, zero_high_next;
        logic [11:0] below_size_next, above_size_next;

        logic signed [13:0] count;
        logic [11:0] size, magnitude;
        logic        positive, negative, up, down, keep, far;
        logic        coarse_move, adjacent, null_fit, small_pair;
        logic [5:0]  target;
        logic [6:0]  zero_sum;
        logic signed [7:0] probe;
        logic        wide, stride_up, stride_down;

        // Direction of this window
        assign count     = k == 0 ? gain_count : phase_count;
        assign positive  = !count[13] && magnitude > band;
        assign negative  = count[13] && magnitude > band;
        assign up        = DIRECTION > 0 ? positive : negative;
        assign down      = DIRECTION > 0 ? negative : positive;

        assign coarse[k]     = mode == COARSE;

        // A found code keeps its place while its count stays within twice
        // the band. Both freeze only after a window read at the found pair.
        assign keep          = mode == FOUND && magnitude <= {band[10:0], 1'b0};
        assign confirmed[k]  = mode == FOUND && mode_next == FOUND && code_next == code;
        assign pushed[k]     = fail_latch;
        assign codes[k]      = code;
        assign magnitude     = 12'(count[13] ? -count : count);
        assign sizes[k]      = magnitude;

        // A count from a short window weighs as much as one from a unit window
        assign size          = period_samples == unit_samples ? magnitude
                             : unit_samples == 12'd1600  ? magnitude << 1
                             : (magnitude << 1) + magnitude;

        // Far from the null the code takes coarse steps again, because the
        // null moves with the other code and leaves the bracket stale.
        assign far           = mode != COARSE && !keep && band != 12'd0 && magnitude > {band[9:0], 2'b00}
                               && ((up && code != TOP_CODE) || (down && code != 6'd0));

        always_comb begin
            mode_next          = mode;
            code_next          = code;
            fail_next          = fail_latch;
            last_up_next       = last_up;
            last_down_next     = last_down;
            previous_code_next = previous_code;
            previous_size_next = previous_size;
            below_known_next   = below_known;
            below_code_next    = below_code;
            below_size_next    = below_size;
            above_known_next   = above_known;
            above_code_next    = above_code;
            above_size_next    = above_size;
            zero_known_next    = zero_known;
            zero_low_next      = zero_low;
            zero_high_next     = zero_high;
            coarse_move        = 1'b0;

            // Bracket update
            // In coarse mode the bracket is still empty, so a push against
            // an end is an ordinary observation.
            if (keep) begin
                // nothing moves
            end else if (far) begin
                below_known_next = 1'b0;
                above_known_next = 1'b0;
                zero_known_next  = 1'b0;
            end else if (mode == COARSE && !up && !down) begin
                zero_known_next  = 1'b1;
                zero_low_next    = code;
                zero_high_next   = code;
                below_known_next = last_up;
                below_code_next  = previous_code;
                below_size_next  = previous_size;
                above_known_next = last_down;
                above_code_next  = previous_code;
                above_size_next  = previous_size;
            end else if (mode == COARSE && ((up && last_down) || (down && last_up))) begin
                below_known_next = 1'b1;
                above_known_next = 1'b1;
                below_code_next  = up ? code : previous_code;
                below_size_next  = up ? size : previous_size;
                above_code_next  = up ? previous_code : code;
                above_size_next  = up ? previous_size : size;
            end else if (mode == COARSE && !(up && code == TOP_CODE) && !(down && code == 6'd0)) begin
                coarse_move = 1'b1;
            end else if (up) begin
                below_known_next = 1'b1;
                below_code_next  = code;
                below_size_next  = size;
                if (above_known && above_code <= code)
                    above_known_next = 1'b0;
                if (zero_known && zero_low <= code && code <= zero_high)
                    zero_known_next = 1'b0;
            end else if (down) begin
                above_known_next = 1'b1;
                above_code_next  = code;
                above_size_next  = size;
                if (below_known && below_code >= code)
                    below_known_next = 1'b0;
                if (zero_known && zero_low <= code && code <= zero_high)
                    zero_known_next = 1'b0;
            end else begin
                if (zero_known && {1'b0, code} + 7'd1 >= {1'b0, zero_low}
                               && {1'b0, code} <= {1'b0, zero_high} + 7'd1) begin
                    zero_low_next  = code < zero_low ? code : zero_low;
                    zero_high_next = code > zero_high ? code : zero_high;
                end else begin
                    zero_known_next = 1'b1;
                    zero_low_next   = code;
                    zero_high_next  = code;
                end
                if (below_known && below_code >= code)
                    below_known_next = 1'b0;
                if (above_known && above_code <= code)
                    above_known_next = 1'b0;
            end

            // Closed bracket
            // Two large counts at adjacent codes mean an end read while the
            // other code was elsewhere, so the pair must be small to close,
            // and a stretch of zeros already seen must close on its own.
            small_pair = {2'b00, below_size_next} + {2'b00, above_size_next} <= {unit_band, 2'b00};
            adjacent = below_known_next && above_known_next && small_pair && !zero_known_next
                       && {1'b0, above_code_next} == {1'b0, below_code_next} + 7'd1;
            null_fit = below_known_next && above_known_next && zero_known_next
                       && {1'b0, zero_low_next} == {1'b0, below_code_next} + 7'd1
                       && {1'b0, zero_high_next} + 7'd1 == {1'b0, above_code_next};
            zero_sum = {1'b0, zero_low_next} + {1'b0, zero_high_next};
            if (adjacent)
                target = below_size_next <= above_size_next ? below_code_next : above_code_next;
            else
                target = 6'(zero_sum >> 1);

            // Next probe, across a stretch already read as zero. Between two
            // and four bands the probe moves two codes, unless a bracket end
            // or an end of the range is nearer.
            wide        = band != 12'd0 && magnitude > {band[10:0], 1'b0};
            stride_up   = wide && code <= TOP_CODE - 6'd2
                          && !(above_known_next && {1'b0, above_code_next} <= {1'b0, code} + 7'd2);
            stride_down = wide && code >= 6'd2
                          && !(below_known_next && {1'b0, below_code_next} + 7'd2 >= {1'b0, code});
            if (up && zero_known_next && {1'b0, zero_low_next} == {1'b0, code} + 7'd1)
                probe = $signed({2'b00, zero_high_next}) + 8'sd1;
            else if (down && zero_known_next && {1'b0, zero_high_next} + 7'd1 == {1'b0, code})
                probe = $signed({2'b00, zero_low_next}) - 8'sd1;
            else if (up && stride_up)
                probe = $signed({2'b00, code}) + 8'sd2;
            else if (down && stride_down)
                probe = $signed({2'b00, code}) - 8'sd2;
            else if (up)
                probe = $signed({2'b00, code}) + 8'sd1;
            else if (down)
                probe = $signed({2'b00, code}) - 8'sd1;
            else if (!below_known_next)
                probe = $signed({2'b00, zero_low_next}) - 8'sd1;
            else if (!above_known_next || {1'b0, below_code_next} + 7'd1 == {1'b0, zero_low_next})
                probe = $signed({2'b00, zero_high_next}) + 8'sd1;
            else
                probe = $signed({2'b00, zero_low_next}) - 8'sd1;

            // Next code
            // A push against an end holds the code there with fail set,
            // until a later count points back into the range.
            if (keep) begin
                // nothing moves
            end else if (far || coarse_move) begin
                mode_next          = COARSE;
                fail_next          = 1'b0;
                last_up_next       = up;
                last_down_next     = down;
                previous_code_next = code;
                previous_size_next = size;
                if (up)
                    code_next = code > TOP_CODE - COARSE_STEP ? TOP_CODE : code + COARSE_STEP;
                else
                    code_next = code < COARSE_STEP ? 6'd0 : code - COARSE_STEP;
            end else if (adjacent || null_fit) begin
                mode_next = FOUND;
                fail_next = 1'b0;
                code_next = target;
            end else if (probe >= 8'sd0 && probe <= $signed({2'b00, TOP_CODE})) begin
                mode_next = UNIT;
                fail_next = 1'b0;
                code_next = 6'(probe);
            end else if (!up && !down) begin
                // a null that runs into an end is closed by it
                mode_next = FOUND;
                code_next = 6'(zero_sum >> 1);
                fail_next = target == 6'd0 || target == TOP_CODE;
            end else begin
                mode_next = FOUND;
                fail_next = 1'b1;
            end
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                mode          <= COARSE;
                code          <= MID_CODE;
                fail_latch    <= 1'b0;
                last_up       <= 1'b0;
                last_down     <= 1'b0;
                previous_code <= MID_CODE;
                previous_size <= '0;
                below_known   <= 1'b0;
                below_code    <= '0;
                below_size    <= '0;
                above_known   <= 1'b0;
                above_code    <= '0;
                above_size    <= '0;
                zero_known    <= 1'b0;
                zero_low      <= '0;
                zero_high     <= '0;
            end else if (step) begin
                mode          <= mode_next;
                code          <= code_next;
                fail_latch    <= fail_next;
                last_up       <= last_up_next;
                last_down     <= last_down_next;
                previous_code <= previous_code_next;
                previous_size <= previous_size_next;
                below_known   <= below_known_next;
                below_code    <= below_code_next;
                below_size    <= below_size_next;
                above_known   <= above_known_next;
                above_code    <= above_code_next;
                above_size    <= above_size_next;
                zero_known    <= zero_known_next;
                zero_low      <= zero_low_next;
                zero_high     <= zero_high_next;
            end
        end
    end

    assign gcode = codes[0];
    assign pcode = codes[1];
    assign fail  = alarm || (done && pushed != 2'b00);

endmodule
