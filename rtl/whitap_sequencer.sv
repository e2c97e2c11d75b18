// Start-up and mode sequencer of the DLL.
// After enable we power the line up with vctrl preset, probe the bands from the fastest and keep the
// slowest one that read fast. ACQ lets fld pump the line up until slow reads 0, or gives up with lol after
// ACQ_CYCLES, and TRACK arms the PFD until a quiet run raises locked, or gives up with lol after
// TRACK_CYCLES. A reference that stops in TRACK, CAL or LOCKED pauses the loop with vctrl and the band
// kept, and the new clock resumes it in TRACK, or in BAND when slow reads 1 on it. From WAKE on, hold
// parks the loop in HOLD, and its release goes back through BAND unless a lock was held.
module whitap_sequencer #(
    parameter int PROBE_CYCLES  = 10,
    parameter int SWITCH_CYCLES = 4,
    parameter int ACQ_CYCLES    = 64,
    parameter int TRACK_CYCLES  = 128,
    parameter int RESUME_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,

    // controls
    input  logic       enable,
    input  logic       hold,
    input  logic       bypass_request,
    input  logic       cal_enable,
    input  logic       auto_relock,
    input  logic       band_override,
    input  logic [1:0] band_override_value,

    // synchronised line status
    input  logic       lead,
    input  logic       slow,
    input  logic       quiet,
    input  logic       phase_loss,
    input  logic       slow_loss,
    input  logic       alive_stall,
    input  logic       alive_toggled,
    output logic       monitor_restart,

    // calibration
    output logic       cal_run,
    input  logic       cal_finished,

    // line controls
    output logic [1:0] band,
    output logic       preset,
    output logic       acq,
    output logic       arm,
    output logic       pd,
    output logic       bypass,

    // status
    output logic       locked,
    output logic       paused,
    output logic       lol_event,
    output logic [3:0] state_code
);

    typedef enum logic [3:0] {
        RESET  = 4'd0,
        WAKE   = 4'd1,
        BAND   = 4'd2,
        ACQ    = 4'd3,
        TRACK  = 4'd4,
        CAL    = 4'd5,
        LOCKED = 4'd6,
        HOLD   = 4'd7,
        BYPASS = 4'd8,
        PAUSE  = 4'd9
    } state_t;

    localparam int SEARCH_WAIT  = ACQ_CYCLES > PROBE_CYCLES ? ACQ_CYCLES : PROBE_CYCLES;
    localparam int PROBE_WAIT   = TRACK_CYCLES > SEARCH_WAIT ? TRACK_CYCLES : SEARCH_WAIT;
    localparam int SHORT_WAIT   = SWITCH_CYCLES > RESUME_CYCLES ? SWITCH_CYCLES : RESUME_CYCLES;
    localparam int COUNT_BITS   = $clog2((PROBE_WAIT > SHORT_WAIT ? PROBE_WAIT : SHORT_WAIT) + 1);

    state_t                state;
    state_t                state_next;
    logic [COUNT_BITS-1:0] wait_count;
    logic [COUNT_BITS-1:0] wait_count_next;
    logic [1:0] band_next;
    logic [1:0] fast_band;
    logic [1:0] fast_band_next;
    logic       fast_found;
    logic       fast_found_next;
    logic       band_settling;
    logic       band_settling_next;
    logic       lol_in_hold;
    logic       lol_in_hold_next;
    logic       hold_unlocked;
    logic       hold_unlocked_next;
    logic       parked;
    logic       parked_next;
    logic       calibrated;
    logic       calibrated_next;
    logic       bypass_next;
    logic       locked_next;
    logic       lol_event_next;
    logic       loss;
    logic       probe_done;
    logic       probe_fast;
    logic [1:0] kept_band;

    assign loss       = phase_loss || slow_loss;
    assign probe_done = wait_count == PROBE_CYCLES - 1;
    assign probe_fast = lead && !slow;
    assign kept_band  = probe_fast ? band : (fast_found ? fast_band : 2'd0);

    assign state_code      = state;
    assign paused          = state == PAUSE;
    assign monitor_restart = state_next != state;

    // next state
    always_comb begin
        state_next         = state;
        wait_count_next    = wait_count;
        band_next          = band;
        fast_band_next     = fast_band;
        fast_found_next    = fast_found;
        band_settling_next = band_settling;
        lol_in_hold_next   = lol_in_hold;
        hold_unlocked_next = hold_unlocked;
        parked_next        = parked;
        calibrated_next    = calibrated;
        bypass_next        = bypass;
        locked_next        = locked;
        lol_event_next     = 1'b0;

        if (!enable) begin
            state_next = RESET;
        end else if (bypass_request && state != BYPASS && state != RESET) begin
            state_next = BYPASS;
        end else if (hold && (state == WAKE || state == BAND || state == ACQ)) begin
            state_next = HOLD;
        end else begin
            case (state)
                RESET: begin
                    state_next = WAKE;
                end

                WAKE: begin
                    if (alive_toggled) begin
                        state_next = BAND;
                    end
                end

                BAND: begin
                    if (alive_stall) begin
                        state_next = WAKE;
                    end else if (!probe_done) begin
                        wait_count_next = wait_count + 1'b1;
                    end else begin
                        wait_count_next = '0;
                        if (band_settling) begin
                            state_next = ACQ;
                        end else begin
                            if (probe_fast) begin
                                fast_found_next = 1'b1;
                                fast_band_next  = band;
                            end
                            if (slow || band == 2'd3) begin
                                if (kept_band == band) begin
                                    state_next = ACQ;
                                end else begin
                                    band_next          = kept_band;
                                    band_settling_next = 1'b1;
                                end
                            end else begin
                                band_next = band + 1'b1;
                            end
                        end
                    end
                end

                // A line that pumps clear of the threshold at all does so within about 20 cycles
                // at 300 MHz in the model. The time-out allows three times that.
                ACQ: begin
                    if (alive_stall) begin
                        state_next = WAKE;
                    end else if (!slow) begin
                        state_next = TRACK;
                    end else if (wait_count == ACQ_CYCLES - 1) begin
                        lol_event_next = 1'b1;
                        if (auto_relock) begin
                            state_next = WAKE;
                        end else begin
                            parked_next = 1'b1;
                            state_next  = LOCKED;
                        end
                    end else begin
                        wait_count_next = wait_count + 1'b1;
                    end
                end

                // A line that clears slow but cannot reach one period never goes quiet, so TRACK gives
                // up after TRACK_CYCLES (1.28 us), about five times what a lock from ACQ takes in the model.
                TRACK: begin
                    if (alive_stall) begin
                        state_next = PAUSE;
                    end else if (hold) begin
                        state_next = HOLD;
                    end else if (quiet) begin
                        locked_next = 1'b1;
                        bypass_next = 1'b0;
                        // one search after each band search, so a resume keeps its result
                        if (cal_enable && !calibrated) begin
                            state_next = CAL;
                        end else begin
                            state_next = LOCKED;
                        end
                    end else if (wait_count == TRACK_CYCLES - 1) begin
                        lol_event_next = 1'b1;
                        if (auto_relock) begin
                            state_next = BAND;
                        end else begin
                            parked_next = 1'b1;
                            state_next  = LOCKED;
                        end
                    end else begin
                        wait_count_next = wait_count + 1'b1;
                    end
                end

                CAL: begin
                    if (alive_stall) begin
                        state_next = PAUSE;
                    end else if (loss) begin
                        lol_event_next = 1'b1;
                        locked_next    = 1'b0;
                        if (auto_relock) begin
                            state_next = WAKE;
                        end else begin
                            parked_next = 1'b1;
                            state_next  = LOCKED;
                        end
                    end else if (hold) begin
                        state_next = HOLD;
                    end else if (cal_finished) begin
                        calibrated_next = 1'b1;
                        state_next      = LOCKED;
                    end
                end

                // Without auto_relock a loss, an ACQ time-out or a clock that returns far from the old
                // one parks the loop here, disarmed, until auto_relock is set or enable is cleared.
                LOCKED: begin
                    if (parked) begin
                        if (auto_relock) begin
                            parked_next = 1'b0;
                            state_next  = WAKE;
                        end
                    end else if (alive_stall) begin
                        state_next = PAUSE;
                    end else if (loss) begin
                        lol_event_next = 1'b1;
                        locked_next    = 1'b0;
                        if (auto_relock) begin
                            state_next = WAKE;
                        end else begin
                            parked_next = 1'b1;
                        end
                    end else if (hold) begin
                        state_next = HOLD;
                    end
                end

                // A stop during a hold still counts as a loss, so its release goes through BAND. A hold
                // taken before TRACK holds no lock, flags none and goes back through BAND as well.
                HOLD: begin
                    if ((loss || alive_stall) && !lol_in_hold && !hold_unlocked) begin
                        lol_event_next   = 1'b1;
                        lol_in_hold_next = 1'b1;
                        locked_next      = 1'b0;
                    end
                    // With slow up at the release we stay here until it clears or the monitor's
                    // four-cycle slow rule flags a loss.
                    if (!hold && (lol_in_hold_next || hold_unlocked)) begin
                        state_next = BAND;
                    end else if (!hold && !slow) begin
                        state_next = TRACK;
                    end
                end

                // slow still holds its value from before the stop when ph0_alive first moves, and the
                // new clock needs a few edges to fill the line, so we read it RESUME_CYCLES later.
                // A clock that comes back far from the old one is a loss of lock.
                PAUSE: begin
                    if (hold) begin
                        state_next = HOLD;
                    end else if (wait_count == RESUME_CYCLES) begin
                        if (!slow) begin
                            state_next = TRACK;
                        end else begin
                            lol_event_next = 1'b1;
                            if (auto_relock) begin
                                state_next = BAND;
                            end else begin
                                parked_next = 1'b1;
                                state_next  = LOCKED;
                            end
                        end
                    end else if (alive_toggled || wait_count != '0) begin
                        wait_count_next = wait_count + 1'b1;
                    end
                end

                BYPASS: begin
                    if (!bypass_request) begin
                        state_next = WAKE;
                    end else if (wait_count != SWITCH_CYCLES) begin
                        wait_count_next = wait_count + 1'b1;
                        if (wait_count == SWITCH_CYCLES - 1) begin
                            band_next = 2'd0;
                        end
                    end
                end

                default: begin
                    state_next = RESET;
                end
            endcase
        end

        // entry actions
        if (state_next != state) begin
            wait_count_next = '0;
            case (state_next)
                RESET: begin
                    band_next        = 2'd0;
                    bypass_next      = 1'b0;
                    locked_next      = 1'b0;
                    parked_next      = 1'b0;
                    lol_in_hold_next = 1'b0;
                    calibrated_next  = 1'b0;
                end
                WAKE: begin
                    band_next       = 2'd0;
                    locked_next     = 1'b0;
                    calibrated_next = 1'b0;
                end
                BAND: begin
                    band_next          = band_override ? band_override_value : 2'd0;
                    band_settling_next = band_override;
                    fast_found_next    = 1'b0;
                    locked_next        = 1'b0;
                    calibrated_next    = 1'b0;
                end
                TRACK: begin
                    locked_next = 1'b0;
                end
                HOLD: begin
                    lol_in_hold_next   = 1'b0;
                    hold_unlocked_next = state == WAKE || state == BAND || state == ACQ;
                end
                PAUSE: begin
                    locked_next = 1'b0;
                end
                BYPASS: begin
                    bypass_next = 1'b1;
                    locked_next = 1'b0;
                    parked_next = 1'b0;
                end
                default: begin
                end
            endcase
        end
    end

    // state and registered line controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            wait_count    <= '0;
            band          <= 2'd0;
            fast_band     <= 2'd0;
            fast_found    <= 1'b0;
            band_settling <= 1'b0;
            lol_in_hold   <= 1'b0;
            hold_unlocked <= 1'b0;
            parked        <= 1'b0;
            calibrated    <= 1'b0;
            bypass        <= 1'b0;
            locked        <= 1'b0;
            lol_event     <= 1'b0;
            pd            <= 1'b1;
            preset        <= 1'b0;
            acq           <= 1'b0;
            arm           <= 1'b0;
            cal_run       <= 1'b0;
        end else begin
            state         <= state_next;
            wait_count    <= wait_count_next;
            band          <= band_next;
            fast_band     <= fast_band_next;
            fast_found    <= fast_found_next;
            band_settling <= band_settling_next;
            lol_in_hold   <= lol_in_hold_next;
            hold_unlocked <= hold_unlocked_next;
            parked        <= parked_next;
            calibrated    <= calibrated_next;
            bypass        <= bypass_next;
            locked        <= locked_next;
            lol_event     <= lol_event_next;
            pd            <= state_next == RESET
                             || (state_next == BYPASS && wait_count_next == SWITCH_CYCLES);
            preset        <= state_next == WAKE || state_next == BAND;
            acq           <= state_next == ACQ;
            arm           <= state_next == TRACK || state_next == CAL
                             || (state_next == LOCKED && !parked_next);
            cal_run       <= state_next == CAL;
        end
    end

endmodule
