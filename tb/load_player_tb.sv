// Recorded-load testbench of the capture, vote, filter and line path

`timescale 1ps / 1ps

module load_player_tb;

    localparam integer LOADS = 2048;

    logic         ck250 = 1'b0, ck125 = 1'b0, rst_n = 1'b0;
    logic [127:0] samples = '0;
    logic [127:0] loads [0:LOADS-1];
    wire  [63:0]  load_data, load_edge;
    wire          mid_word;
    wire  [127:0] data_word, edge_word;
    wire signed [1:0]  vote;
    wire signed [2:0]  word_vote;
    wire               active, word_active, word_transition, word_slip, word_slew;
    wire  [5:0]        loop_code, data_code;
    wire signed [17:0] integral;
    wire               at_limit, at_start, settled;
    wire  [15:0]       steer;
    wire               sign_i, sign_q;
    string             path;
    integer            count;

    word_1to2 capture (.ck250(ck250), .ck125(ck125), .rst250_n(rst_n), .rst125_n(rst_n), .samples(samples),
                       .load_data(load_data), .load_edge(load_edge), .mid_word(mid_word),
                       .data_word(data_word), .edge_word(edge_word));

    phase_detector detector (.ck250(ck250), .rst_n(rst_n), .load_data(load_data), .load_edge(load_edge),
                             .mid_word(mid_word), .mask(16'hFFFF), .falling_enable(1'b0), .slew_run(5'd16),
                             .votes_ignored(1'b0), .vote(vote), .active(active), .word_vote(word_vote),
                             .word_active(word_active), .word_transition(word_transition), .word_slip(word_slip),
                             .word_slew(word_slew));

    loop_filter filter (.ck250(ck250), .rst_n(rst_n), .vote(vote), .hold(1'b0), .clear(1'b0), .walk(1'b0), .track(1'b0),
                        .gear(2'd0), .start_code(6'd0), .kp_acquire(9'd256), .kp_track(9'd16), .ki(8'd64),
                        .integral_limit(16'hC000), .code(loop_code), .integral(integral),
                        .at_limit(at_limit), .at_start(at_start), .last_gear());

    pi_decode lines (.ck250(ck250), .rst_n(rst_n), .target(loop_code), .code(data_code), .steer(steer),
                     .sign_i(sign_i), .sign_q(sign_q), .settled(settled));

    always #2000 ck250 = ~ck250;
    always #4000 ck125 = ~ck125;

    initial begin
        if (!$value$plusargs("loads=%s", path)) begin
            $display("no +loads= file given");
            $finish;
        end
        if (!$value$plusargs("count=%d", count))
            count = LOADS;
        $readmemh(path, loads, 0, count - 1);

        // release reset with the first load in place, then one load a cycle
        samples = loads[0];
        #9000 rst_n = 1'b1;
        for (int load = 1; load < count; load++) begin
            @(posedge ck250);
            #200 samples = loads[load];
        end
        @(posedge ck250);
        $finish;
    end

    // print the registers after every edge
    always @(posedge ck250) begin
        #100;
        if (rst_n)
            $display("cycle %0d %0d %0d %0d %h %0d %0d", vote, integral, loop_code, data_code, steer, sign_i, sign_q);
    end

    always @(posedge ck125) begin
        #1000;
        if (rst_n)
            $display("word %h %h", data_word, edge_word);
    end

endmodule
