// PRBS checker

module prbs (
    input  logic         ck125,
    input  logic         rst_n,
    input  logic [127:0] data_word,
    input  logic         enable,
    input  logic         prbs31,
    input  logic         clear,
    output logic         in_sync,
    output logic [31:0]  error_count
);

    // resynchronise after a word with more errors than this
    localparam logic [7:0] LOSS_ERRORS = 8'd16;

    logic [30:0]  tail, seed;
    logic [158:0] received;
    wire  [158:0] predicted;
    logic [127:0] mismatched, errors;
    logic [7:0]   word_errors;
    logic [32:0]  total;
    logic         consistent, seed_live;

    // The recurrences are b[n] = b[n-7] ^ b[n-6] and b[n] = b[n-31] ^ b[n-28], as in the model.
    // The received bits check themselves, and once a whole word agrees its last bits seed a
    // generator that then runs free, so that each wrong bit counts once.
    assign received  = {data_word, tail};
    assign predicted[30:0] = seed;

    for (genvar n = 0; n < 128; n++) begin : recurrence
        assign mismatched[n]     = prbs31 ? received[31 + n] ^ received[n] ^ received[3 + n]
                                          : received[31 + n] ^ received[24 + n] ^ received[25 + n];
        assign predicted[31 + n] = prbs31 ? predicted[n] ^ predicted[3 + n]
                                          : predicted[24 + n] ^ predicted[25 + n];
    end

    assign errors     = data_word ^ predicted[158:31];
    assign consistent = ~|mismatched;
    assign seed_live  = prbs31 ? |data_word[127:97] : |data_word[127:121];

    popcount #(.WIDTH(128), .COUNT_BITS(8)) count_errors (.bits(errors), .count(word_errors));

    assign total = {1'b0, error_count} + {25'b0, word_errors};

    // seed from a consistent word, then count errors against the generator, holding at full scale
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            tail        <= '0;
            seed        <= '0;
            in_sync     <= 1'b0;
            error_count <= '0;
        end else begin
            tail <= data_word[127:97];
            if (!in_sync || !enable) begin
                seed    <= data_word[127:97];
                in_sync <= enable && consistent && seed_live;
            end else begin
                seed <= predicted[158:128];
                if (word_errors > LOSS_ERRORS)
                    in_sync <= 1'b0;
            end
            if (clear)
                error_count <= '0;
            else if (enable && in_sync)
                error_count <= total[32] ? 32'hFFFF_FFFF : total[31:0];
        end
    end

endmodule
