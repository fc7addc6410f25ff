// Replay top: deser8 and word_1to2

module replay_top (
    input  logic [15:0]  s,
    input  logic         ck1g,
    input  logic         rst_n,
    input  logic         rst250_n,
    input  logic         rst125_n,
    output logic         ck250,
    output logic         ck125,
    output logic [127:0] data_word,
    output logic [127:0] edge_word
);

    logic [127:0] samples;

    deser8 xdeser (
        .s     (s),
        .ck1g  (ck1g),
        .rst_n (rst_n),
        .w     (samples),
        .ck250 (ck250),
        .ck125 (ck125)
    );

    word_1to2 xword (
        .ck250     (ck250),
        .ck125     (ck125),
        .rst250_n  (rst250_n),
        .rst125_n  (rst125_n),
        .samples   (samples),
        .load_data (),
        .load_edge (),
        .mid_word  (),
        .data_word (data_word),
        .edge_word (edge_word)
    );

endmodule
