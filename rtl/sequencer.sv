// Start-up and mode sequencer

module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // Fields
    input  logic        enable,
    input  logic [1:0]  rate,
    input  logic        self_refresh,
    input  logic        recalibrate,
    input  logic        band_override,
    input  logic [3:0]  hold_cycles,
    input  logic [11:0] band_codes,
    input  logic [2:0]  band_valid,

    // Band search
    output logic        search_start,
    output logic        searching,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  search_band,

    // Frequency check in lock
    output logic        check_start,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [7:0]  count,

    // Lock
    input  logic        locked,
    output logic        tracking,
    output logic        band_loss,

    // Band register update
    output logic        band_write,
    output logic [1:0]  band_write_rate,
    output logic [3:0]  band_write_code,
    output logic        band_write_valid,

    // Core controls
    output logic [3:0]  band,
    output logic        sel14,
    output logic        div3,
    output logic        bypass34,
    output logic        ring_en,
    output logic        cp_en,
    output logic        vc_preset,
    output logic        int_hold,
    output logic        div_rst
);

    // Waits in REF cycles: bias 0.2 us, vctrl preset 160 ns, ring start after self-refresh
    localparam logic [4:0] BIAS_LAST   = 5'd19;
    localparam logic [4:0] PRESET_LAST = 5'd15;
    localparam logic [4:0] WAKE_LAST   = 5'd0;

    // Past 1024 cycles (10 us) of self-refresh the held vctrl is not trusted, so the exit presets it again
    localparam int REFRESH_BITS = 10;

    // A loop that stays unlocked for 64 cycles in TRACK is on a band that no longer reaches the rate, as
    // after a temperature change. The 200 MHz loop waits 128 cycles, because from the vmid preset it can
    // take over 90 cycles to flag lock on a correct band at ss and 125 C with 15 clean cycles.
    localparam int UNLOCKED_BITS = 7;
    localparam logic [UNLOCKED_BITS-1:0] UNLOCKED_LAST     = 7'd63;
    localparam logic [UNLOCKED_BITS-1:0] UNLOCKED_LAST_200 = 7'd127;

    localparam logic [1:0] RATE_600 = 2'd1;
    localparam logic [1:0] RATE_200 = 2'd2;

    typedef enum logic [3:0] {
        OFF, BIAS, PRESET, SEARCH, FAILED, CLEAR, RELEASE, TRACK, REFRESH, WAKE
    } state_t;

    state_t                  state, state_next;
    logic [1:0]              rate_applied, rate_next;
    logic [4:0]              timer;
    logic [REFRESH_BITS:0]   refresh_cycles;
    logic                    held;
    logic [3:0]              hold_left;
    logic [UNLOCKED_BITS-1:0] unlocked;
    logic                    count_loss, relock_loss;
    logic                    checking, check_clean;
    logic [3:0]              stored_code;
    logic                    usable, rate_change, timer_done, long_refresh, hold_dividers;

    assign stored_code  = band_codes[rate_applied * 4 +: 4];
    assign usable       = band_override || band_valid[rate_applied];
    assign rate_change  = rate != rate_applied;
    assign long_refresh = refresh_cycles[REFRESH_BITS];

    always_comb begin
        case (state)
            BIAS:    timer_done = timer == BIAS_LAST;
            PRESET:  timer_done = timer == PRESET_LAST;
            WAKE:    timer_done = timer == WAKE_LAST;
            default: timer_done = 1'b0;
        endcase
    end

    // Count off target by more than 2 in a window taken wholly in lock
    assign count_loss = state == TRACK && checking && check_clean && locked && count_done
                     && (count > 8'd34 || count < 8'd30);

    // No lock for the wait in TRACK, except on a band written by hand
    assign relock_loss = state == TRACK && !locked && !band_override
                      && unlocked == (rate_applied == RATE_200 ? UNLOCKED_LAST_200 : UNLOCKED_LAST);

    // Either drops the band and searches the rate again
    assign band_loss = count_loss || relock_loss;

    // Next state
    always_comb begin
        state_next = state;
        rate_next  = rate_applied;
        case (state)
            OFF: begin
                state_next = BIAS;
                rate_next  = rate;
            end
            BIAS: begin
                rate_next = rate;
                if (self_refresh)
                    state_next = REFRESH;
                else if (timer_done && !rate_change && usable)
                    state_next = CLEAR;
                else if (timer_done && !rate_change)
                    state_next = SEARCH;
            end
            PRESET: begin
                if (timer_done && usable)
                    state_next = CLEAR;
                else if (timer_done)
                    state_next = SEARCH;
            end
            SEARCH: begin
                if (search_done && search_fail)
                    state_next = FAILED;
                else if (search_done)
                    state_next = CLEAR;
            end
            CLEAR:   state_next = RELEASE;
            RELEASE: state_next = TRACK;
            TRACK:   if (band_loss) state_next = PRESET;
            WAKE:    if (timer_done) state_next = RELEASE;

            // Leave self-refresh through the rate-change path unless the held vctrl is still good
            REFRESH: begin
                if (!self_refresh) begin
                    rate_next = rate;
                    if (rate_change || long_refresh || !held || !usable)
                        state_next = PRESET;
                    else
                        state_next = WAKE;
                end
            end
            default: state_next = state;
        endcase

        // Self-refresh, rate change and recalibrate take over from any running state
        if (state != OFF && state != BIAS && state != REFRESH) begin
            if (self_refresh) begin
                state_next = REFRESH;
                rate_next  = rate_applied;
            end else if (rate_change || recalibrate) begin
                state_next = PRESET;
                rate_next  = rate;
            end
        end
        if (!enable)
            state_next = OFF;
    end

    assign search_start = state_next == SEARCH && state != SEARCH;
    assign searching    = state == SEARCH;
    assign tracking     = state == TRACK && state_next == TRACK;

    // Dividers and detector held in reset
    always_comb begin
        case (state)
            BIAS, SEARCH, RELEASE, TRACK: hold_dividers = 1'b0;
            default:                      hold_dividers = 1'b1;
        endcase
    end

    // Band register update: search result, or the band dropped
    always_comb begin
        band_write       = 1'b0;
        band_write_rate  = rate_applied;
        band_write_code  = stored_code;
        band_write_valid = 1'b0;
        if (state == SEARCH && search_done) begin
            band_write       = 1'b1;
            band_write_code  = search_band;
            band_write_valid = !search_fail;
        end else if (band_loss) begin
            band_write = 1'b1;
        end
    end

    // Frequency check windows, started only in lock
    assign check_start = state == TRACK && locked && !count_busy && !checking;

    // State, timers and registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            rate_applied   <= 2'd0;
            timer          <= 5'd0;
            refresh_cycles <= '0;
            held           <= 1'b0;
            hold_left      <= 4'd0;
            unlocked       <= '0;
            checking       <= 1'b0;
            check_clean    <= 1'b0;
            band           <= 4'd0;
            sel14          <= 1'b0;
            div3           <= 1'b0;
            bypass34       <= 1'b0;
            ring_en        <= 1'b0;
            cp_en          <= 1'b0;
            vc_preset      <= 1'b0;
            int_hold       <= 1'b0;
        end else begin
            state        <= state_next;
            rate_applied <= rate_next;

            // Restart the timer on every state or rate change
            if (state_next != state || rate_next != rate_applied || (recalibrate && state_next == PRESET))
                timer <= 5'd0;
            else if (timer != 5'd31)
                timer <= timer + 5'd1;

            // Time self-refresh, and note whether vctrl was held from lock
            if (state_next == REFRESH && state != REFRESH) begin
                refresh_cycles <= '0;
                held           <= state == TRACK;
            end else if (state == REFRESH && !long_refresh) begin
                refresh_cycles <= refresh_cycles + 1'b1;
            end

            // Hold the integral path for hold_cycles after each pump-on
            if (state_next == TRACK && state != TRACK)
                hold_left <= hold_cycles;
            else if (hold_left != 4'd0)
                hold_left <= hold_left - 4'd1;
            int_hold <= hold_cycles != 4'd0 && (state_next == RELEASE
                                                 || (state_next == TRACK && (state != TRACK || hold_left > 4'd1)));

            // Count cycles in TRACK without lock
            if (state != TRACK || locked)
                unlocked <= '0;
            else if (!(&unlocked))
                unlocked <= unlocked + 1'b1;

            // Track the check window
            if (state != TRACK || count_done) begin
                checking    <= 1'b0;
                check_clean <= 1'b0;
            end else if (check_start) begin
                checking    <= 1'b1;
                check_clean <= 1'b1;
            end else if (!locked) begin
                check_clean <= 1'b0;
            end

            // Core controls for the next state
            case (state_next)
                BIAS, PRESET, SEARCH, CLEAR, RELEASE, TRACK, WAKE: ring_en <= 1'b1;
                default:                                         ring_en <= 1'b0;
            endcase
            // Keep the preset up to the pump-on only on the rate-change path
            case (state_next)
                BIAS, PRESET, SEARCH: vc_preset <= 1'b1;
                CLEAR:                vc_preset <= vc_preset;
                default:              vc_preset <= 1'b0;
            endcase

            // Turn the pump on half a cycle before the divider release. The detector is still in reset
            // then, and the pump is already on for the first compared edges: with it turned on at the
            // compared REF edge, cp_en reached the pump after a leading fb edge's DN pulse had ended.
            cp_en    <= state_next == RELEASE || state_next == TRACK;
            band     <= (state == SEARCH || state == FAILED) ? search_band : stored_code;
            sel14    <= rate_next == RATE_200;
            bypass34 <= rate_next == RATE_200;
            div3     <= rate_next == RATE_600;
        end
    end

    // Release the dividers and detector on a falling REF edge, so the detector keeps the next REF edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            div_rst <= 1'b1;
        else
            div_rst <= hold_dividers;
    end

endmodule
