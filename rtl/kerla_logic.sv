// Kerla lane logic

module kerla_logic (
    input  logic         ck250,
    input  logic         ck125,
    input  logic         rst_n,
    input  logic         refclk,
    input  logic [127:0] samples,
    output logic [127:0] data_word,
    output logic [127:0] edge_word,
    output logic [15:0]  steer_d,
    output logic         sign_d_i,
    output logic         sign_d_q,
    output logic [15:0]  steer_e,
    output logic         sign_e_i,
    output logic         sign_e_q,
    output logic         locked,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr
);

    localparam logic [5:0] EDGE_OFFSET = 6'd16;

    logic              rst250_n, rst125_n, rstref_n;
    logic [63:0]       load_data, load_edge;
    logic              mid_word;
    logic signed [1:0] vote;
    logic              active;
    logic signed [2:0] word_vote;
    logic              word_active, word_transition, word_slip, word_slew;
    logic [5:0]        loop_code, data_code, edge_code, edge_target, edge_offset;
    logic signed [17:0] integral;
    logic              at_limit, at_start;
    logic              data_settled, edge_settled;
    logic [23:0]       refclk_count, frequency_count;
    logic [1:0]        state;
    logic              walking, loop_hold, loop_clear, loop_track, last_gear;
    logic [1:0]        gear;
    logic              signal_timed_out, frequency_timed_out, frequency_failed, frequency_passed;
    logic              lock_timed_out, signal_lost, lock_lost;
    logic [31:0]       error_count;
    logic              prbs_sync;

    logic              run, falling_enable, skip_check, prbs31, prbs_enable, clear_errors;
    logic [8:0]        kp_acquire, kp_track;
    logic [7:0]        ki;
    logic [15:0]       integral_limit, mask, slip_window;
    logic [5:0]        edge_trim, start_code;
    logic              start_enable;
    logic [23:0]       signal_timeout, frequency_timeout, lock_timeout;
    logic [23:0]       frequency_window, frequency_target;
    logic [7:0]        frequency_tolerance;
    logic [5:0]        lock_window, lock_active;
    logic [6:0]        lock_balance;
    logic [4:0]        slew_run;

    // release reset in each domain
    reset_sync reset_250 (.clock(ck250),  .rst_n(rst_n), .sync_n(rst250_n));
    reset_sync reset_125 (.clock(ck125),  .rst_n(rst_n), .sync_n(rst125_n));
    reset_sync reset_ref (.clock(refclk), .rst_n(rst_n), .sync_n(rstref_n));

    // capture and order the samples
    word_1to2 capture (
        .ck250(ck250), .ck125(ck125), .rst250_n(rst250_n), .rst125_n(rst125_n),
        .samples(samples), .load_data(load_data), .load_edge(load_edge), .mid_word(mid_word),
        .data_word(data_word), .edge_word(edge_word)
    );

    // vote a half word at a time
    phase_detector detector (
        .ck250(ck250), .rst_n(rst250_n), .load_data(load_data), .load_edge(load_edge),
        .mid_word(mid_word), .mask(mask), .falling_enable(falling_enable), .slew_run(slew_run),
        .votes_ignored(loop_clear || loop_hold || walking), .vote(vote), .active(active),
        .word_vote(word_vote), .word_active(word_active),
        .word_transition(word_transition), .word_slip(word_slip), .word_slew(word_slew)
    );

    // filter the votes into a code
    loop_filter filter (
        .ck250(ck250), .rst_n(rst250_n), .vote(vote), .hold(loop_hold), .clear(loop_clear),
        .walk(walking),
        .track(loop_track), .gear(gear), .start_code(start_code), .kp_acquire(kp_acquire), .kp_track(kp_track),
        .ki(ki), .integral_limit(integral_limit), .code(loop_code), .integral(integral),
        .at_limit(at_limit), .at_start(at_start), .last_gear(last_gear)
    );

    // steer both interpolators one line a cycle
    // The edge offset is taken into ck250 once, so the edge target waits on one add.
    always_ff @(posedge ck250)
        edge_offset <= EDGE_OFFSET + edge_trim;

    assign edge_target = data_code + edge_offset;

    pi_decode #(.RESET_CODE(6'd0)) data_pi (
        .ck250(ck250), .rst_n(rst250_n), .target(loop_code), .code(data_code),
        .steer(steer_d), .sign_i(sign_d_i), .sign_q(sign_d_q), .settled(data_settled)
    );

    pi_decode #(.RESET_CODE(EDGE_OFFSET)) edge_pi (
        .ck250(ck250), .rst_n(rst250_n), .target(edge_target), .code(edge_code),
        .steer(steer_e), .sign_i(sign_e_i), .sign_q(sign_e_q), .settled(edge_settled)
    );

    // count the reference clock
    frequency_counter counter (
        .refclk(refclk), .ck125(ck125), .rstref_n(rstref_n), .rst125_n(rst125_n),
        .count(refclk_count)
    );

    // sequence the acquisition
    sequencer control (
        .ck125(ck125), .rst_n(rst125_n), .run(run), .skip_check(skip_check),
        .start_enable(start_enable), .word_transition(word_transition), .word_active(word_active),
        .word_vote(word_vote), .word_slip(word_slip), .word_slew(word_slew), .at_limit(at_limit), .at_start(at_start),
        .last_gear(last_gear), .refclk_count(refclk_count), .signal_timeout(signal_timeout),
        .frequency_timeout(frequency_timeout), .lock_timeout(lock_timeout),
        .frequency_window(frequency_window), .frequency_target(frequency_target),
        .frequency_tolerance(frequency_tolerance), .slip_window(slip_window),
        .lock_window(lock_window), .lock_active(lock_active), .lock_balance(lock_balance),
        .state(state), .walking(walking), .loop_hold(loop_hold), .loop_clear(loop_clear),
        .loop_track(loop_track), .gear(gear), .locked(locked), .frequency_count(frequency_count),
        .signal_timed_out(signal_timed_out), .frequency_timed_out(frequency_timed_out),
        .frequency_failed(frequency_failed), .frequency_passed(frequency_passed),
        .lock_timed_out(lock_timed_out), .signal_lost(signal_lost), .lock_lost(lock_lost)
    );

    // check the pattern
    prbs pattern_check (
        .ck125(ck125), .rst_n(rst125_n), .data_word(data_word), .enable(prbs_enable),
        .prbs31(prbs31), .clear(clear_errors), .in_sync(prbs_sync), .error_count(error_count)
    );

    // registers
    registers settings (
        .ck125(ck125), .rst_n(rst125_n), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .run(run), .falling_enable(falling_enable), .skip_check(skip_check), .prbs31(prbs31),
        .prbs_enable(prbs_enable), .kp_acquire(kp_acquire), .kp_track(kp_track), .ki(ki),
        .integral_limit(integral_limit), .mask(mask), .edge_trim(edge_trim),
        .signal_timeout(signal_timeout), .frequency_timeout(frequency_timeout),
        .lock_timeout(lock_timeout), .frequency_window(frequency_window),
        .frequency_target(frequency_target), .frequency_tolerance(frequency_tolerance),
        .lock_window(lock_window), .lock_active(lock_active), .lock_balance(lock_balance),
        .slew_run(slew_run), .start_code(start_code), .start_enable(start_enable),
        .slip_window(slip_window), .clear_errors(clear_errors),
        .state(state), .locked(locked), .walking(walking), .track(loop_track),
        .at_limit(at_limit), .word_slip(word_slip), .signal_timed_out(signal_timed_out),
        .frequency_timed_out(frequency_timed_out), .frequency_failed(frequency_failed),
        .frequency_passed(frequency_passed), .lock_timed_out(lock_timed_out),
        .signal_lost(signal_lost), .lock_lost(lock_lost), .gear(gear), .prbs_sync(prbs_sync), .error_count(error_count), .data_code(data_code),
        .edge_code(edge_code), .loop_code(loop_code), .frequency_count(frequency_count),
        .integral(integral)
    );

endmodule
