// Acquisition sequencer

module sequencer (
    input  logic              ck125,
    input  logic              rst_n,
    input  logic              run,
    input  logic              skip_check,
    input  logic              start_enable,
    input  logic              word_transition,
    input  logic              word_active,
    input  logic signed [2:0] word_vote,
    input  logic              word_slip,
    input  logic              word_slew,
    input  logic              at_limit,
    input  logic              at_start,
    input  logic              last_gear,
    input  logic [23:0]       refclk_count,
    input  logic [23:0]       signal_timeout,
    input  logic [23:0]       frequency_timeout,
    input  logic [23:0]       lock_timeout,
    input  logic [23:0]       frequency_window,
    input  logic [23:0]       frequency_target,
    input  logic [7:0]        frequency_tolerance,
    input  logic [15:0]       slip_window,
    input  logic [5:0]        lock_window,
    input  logic [5:0]        lock_active,
    input  logic [6:0]        lock_balance,
    output logic [1:0]        state,
    output logic              walking,
    output logic              loop_hold,
    output logic              loop_clear,
    output logic              loop_track,
    output logic [1:0]        gear,
    output logic              locked,
    output logic [23:0]       frequency_count,
    output logic              signal_timed_out,
    output logic              frequency_timed_out,
    output logic              frequency_failed,
    output logic              frequency_passed,
    output logic              lock_timed_out,
    output logic              signal_lost,
    output logic              lock_lost
);

    localparam logic [1:0] SIGNAL_DETECT   = 2'd0;
    localparam logic [1:0] FREQUENCY_CHECK = 2'd1;
    localparam logic [1:0] PHASE_LOCK      = 2'd2;
    localparam logic [1:0] LOCKED          = 2'd3;

    // words with a data edge before the check starts
    localparam logic [2:0] DETECT_WORDS = 3'd4;

    logic [23:0]       timer, window_words, window_start, measured;
    logic signed [24:0] deviation;
    logic [24:0]       deviation_size;
    logic [15:0]       clean_words;
    logic [2:0]        detect_words;
    logic [1:0]        quiet_words;
    logic              limit_seen, clear_integral;
    logic [5:0]        block_words, block_active, next_active;
    logic signed [8:0] block_sum, next_sum;
    logic              block_slip, block_slew, next_slip, next_slew;
    logic [8:0]        locked_balance;
    logic              lost, check_pass, block_held, block_kept, block_lock, block_end, judging;

    assign locked     = state == LOCKED;
    assign loop_track = state == LOCKED;
    assign loop_hold  = state == SIGNAL_DETECT;
    assign loop_clear = clear_integral;

    // judge the frequency window
    assign measured       = refclk_count - window_start;
    assign deviation      = $signed({1'b0, measured}) - $signed({1'b0, frequency_target});
    assign deviation_size = deviation[24] ? -deviation : deviation;
    assign check_pass     = (deviation_size <= {17'b0, frequency_tolerance}) && !limit_seen
                            && (clean_words >= slip_window);

    // judge the lock block with its last word counted
    function automatic logic bounded(input logic signed [8:0] sum, input logic [8:0] bound);
        return (sum <= $signed(bound)) && (sum >= -$signed(bound));
    endfunction

    assign next_active = block_active + {5'b0, word_active};
    assign next_sum    = block_sum + {{6{word_vote[2]}}, word_vote};
    assign next_slip   = block_slip || word_slip;
    assign next_slew   = block_slew || word_slew;
    // bound the sum on both sides rather than take its size, so the compares run beside the add
    assign block_held  = (next_active >= lock_active) && bounded(next_sum, {2'b0, lock_balance}) && !next_slip;
    // Once locked a block fails only past half as much imbalance again. The tracking loop on a
    // curve with large steps dithers between codes of unequal weight and lost lock falsely at the
    // acquisition bound, while a real loss piles up votes of one sign far beyond it.
    assign locked_balance = {2'b0, lock_balance} + {3'b0, lock_balance[6:1]};
    assign block_kept  = (next_active >= lock_active) && bounded(next_sum, locked_balance) && !next_slip;
    // A run of more than slew_run equal votes marks slewing in the acquisition gear alone. At a
    // quarter of that gain or less it is the loop's normal dither, and slewing shows as imbalance.
    assign block_lock  = block_held && !(next_slew && gear == 2'd0);
    assign judging     = (state == PHASE_LOCK && !walking) || state == LOCKED;
    assign block_end   = judging && block_words == lock_window - 6'd1;

    // two words without a data edge end every state after signal detect
    assign lost = run && (state != SIGNAL_DETECT) && (quiet_words != 2'd0) && !word_transition;

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            state               <= SIGNAL_DETECT;
            walking             <= 1'b0;
            timer               <= '0;
            window_words        <= '0;
            window_start        <= '0;
            frequency_count     <= '0;
            clean_words         <= '0;
            detect_words        <= '0;
            quiet_words         <= '0;
            limit_seen          <= 1'b0;
            clear_integral      <= 1'b0;
            block_words         <= '0;
            block_active        <= '0;
            block_sum           <= '0;
            block_slip          <= 1'b0;
            block_slew          <= 1'b0;
            signal_timed_out    <= 1'b0;
            frequency_timed_out <= 1'b0;
            frequency_failed    <= 1'b0;
            frequency_passed    <= 1'b0;
            lock_timed_out      <= 1'b0;
            signal_lost         <= 1'b0;
            lock_lost           <= 1'b0;
            gear                <= '0;
        end else begin
            signal_timed_out    <= 1'b0;
            frequency_timed_out <= 1'b0;
            frequency_failed    <= 1'b0;
            frequency_passed    <= 1'b0;
            lock_timed_out      <= 1'b0;
            signal_lost         <= 1'b0;
            lock_lost           <= 1'b0;
            clear_integral      <= 1'b0;

            // watch for quiet words and slips
            quiet_words <= word_transition ? 2'd0 : (quiet_words == 2'd2 ? 2'd2 : quiet_words + 2'd1);
            clean_words <= word_slip ? 16'd0 : (&clean_words ? clean_words : clean_words + 16'd1);
            if (at_limit)
                limit_seen <= 1'b1;
            if (state != PHASE_LOCK)
                gear <= '0;

            if (!run) begin
                state        <= SIGNAL_DETECT;
                walking      <= 1'b0;
                timer        <= '0;
                detect_words <= '0;
            end else if (lost) begin
                state        <= SIGNAL_DETECT;
                walking      <= 1'b0;
                timer        <= '0;
                detect_words <= '0;
                signal_lost  <= 1'b1;
            end else begin
                case (state)
                    SIGNAL_DETECT: begin
                        timer        <= timer + 24'd1;
                        detect_words <= word_transition ? detect_words + 3'd1 : 3'd0;
                        if (word_transition && detect_words == DETECT_WORDS - 3'd1) begin
                            timer        <= '0;
                            window_words <= 24'd1;
                            window_start <= refclk_count;
                            limit_seen   <= 1'b0;
                            clean_words  <= '0;
                            if (skip_check) begin
                                state   <= PHASE_LOCK;
                                walking <= start_enable;
                            end else begin
                                state <= FREQUENCY_CHECK;
                            end
                        end else if (timer == signal_timeout) begin
                            timer            <= '0;
                            signal_timed_out <= 1'b1;
                        end
                    end

                    FREQUENCY_CHECK: begin
                        timer        <= timer + 24'd1;
                        window_words <= window_words + 24'd1;
                        if (timer == frequency_timeout) begin
                            state               <= SIGNAL_DETECT;
                            timer               <= '0;
                            detect_words        <= '0;
                            frequency_timed_out <= 1'b1;
                        end else if (window_words == frequency_window) begin
                            frequency_count <= measured;
                            window_words    <= 24'd1;
                            window_start    <= refclk_count;
                            if (check_pass) begin
                                frequency_passed <= 1'b1;
                                state   <= PHASE_LOCK;
                                timer   <= '0;
                                walking <= start_enable;
                            end else begin
                                // restart from a cleared integral so that a railed loop can recover
                                frequency_failed <= 1'b1;
                                clear_integral   <= 1'b1;
                                limit_seen       <= 1'b0;
                            end
                        end
                    end

                    PHASE_LOCK: begin
                        if (walking) begin
                            if (at_start)
                                walking <= 1'b0;
                            timer <= '0;
                        end else if (timer == lock_timeout) begin
                            state          <= SIGNAL_DETECT;
                            timer          <= '0;
                            detect_words   <= '0;
                            lock_timed_out <= 1'b1;
                        end else begin
                            timer <= timer + 24'd1;

                            // quarter the gain on each passing block, down to the tracking gear
                            if (block_end && !block_lock)
                                gear <= '0;
                            else if (block_end && last_gear) begin
                                state <= LOCKED;
                                gear  <= '0;
                            end else if (block_end)
                                gear <= gear + 2'd1;
                        end
                    end

                    default: begin
                        timer <= '0;

                        // a failing block once locked returns to phase lock in the acquisition gear
                        if (block_end && !block_kept) begin
                            state     <= PHASE_LOCK;
                            lock_lost <= 1'b1;
                        end
                    end
                endcase
            end

            // collect blocks of lock_window words through phase lock and locked
            if (!judging || block_end) begin
                block_words  <= '0;
                block_active <= '0;
                block_sum    <= '0;
                block_slip   <= 1'b0;
                block_slew   <= 1'b0;
            end else begin
                block_words  <= block_words + 6'd1;
                block_active <= next_active;
                block_sum    <= next_sum;
                block_slip   <= next_slip;
                block_slew   <= next_slew;
            end
        end
    end

endmodule
