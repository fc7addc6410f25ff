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

    // Each bit of the next word as an XOR of the last 31 bits of this one, for
    // b[n] = b[n-31] ^ b[n-28] (PRBS31) or b[n] = b[n-7] ^ b[n-6] (PRBS7), as in the model.
    // Column i holds, for every bit of the word, whether seed bit i enters its XOR.
    function automatic logic [31*128-1:0] jump_columns(input logic long_pattern);
        logic [159*31-1:0] term;
        logic [31*128-1:0] columns;
        term = '0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            term[31 * bit_index + bit_index] = 1'b1;
        for (int n = 0; n < 128; n++)
            term[31 * (31 + n) +: 31] = long_pattern ? term[31 * n +: 31] ^ term[31 * (n + 3) +: 31]
                                                     : term[31 * (n + 24) +: 31] ^ term[31 * (n + 25) +: 31];
        for (int n = 0; n < 128; n++)
            for (int bit_index = 0; bit_index < 31; bit_index++)
                columns[128 * bit_index + n] = term[31 * (31 + n) + bit_index];
        return columns;
    endfunction

    localparam logic [31*128-1:0] COLUMNS_31 = jump_columns(1'b1);
    localparam logic [31*128-1:0] COLUMNS_7  = jump_columns(1'b0);

    function automatic logic [127:0] generated(input logic [30:0] state, input logic [31*128-1:0] columns);
        logic [127:0] word;
        word = '0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            word ^= {128{state[bit_index]}} & columns[128 * bit_index +: 128];
        return word;
    endfunction

    logic [30:0]  tail, seed;
    logic [158:0] received;
    logic [127:0] mismatched, predicted, errors, held_errors;
    logic [7:0]   word_errors, held_count;
    logic [32:0]  total;
    logic         consistent, seed_live, checked, counted;

    // The received bits check themselves, and once a whole word agrees its last bits seed a
    // generator that then runs free, so that each wrong bit counts once.
    assign received = {data_word, tail};

    assign mismatched = prbs31 ? received[158:31] ^ received[127:0] ^ received[130:3]
                               : received[158:31] ^ received[151:24] ^ received[152:25];
    assign predicted  = prbs31 ? generated(seed, COLUMNS_31) : generated(seed, COLUMNS_7);

    assign errors     = data_word ^ predicted;
    assign consistent = ~|mismatched;
    assign seed_live  = prbs31 ? |data_word[127:97] : |data_word[127:121];

    popcount #(.WIDTH(128), .COUNT_BITS(8)) count_errors (.bits(held_errors), .count(word_errors));

    assign total = {1'b0, error_count} + {25'b0, held_count};

    // seed from a consistent word, then compare with the generator
    // Counting takes two more words: one for the count, one for the sum.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            tail        <= '0;
            seed        <= '0;
            in_sync     <= 1'b0;
            held_errors <= '0;
            held_count  <= '0;
            checked     <= 1'b0;
            counted     <= 1'b0;
            error_count <= '0;
        end else begin
            tail        <= data_word[127:97];
            held_errors <= errors;
            held_count  <= word_errors;
            checked     <= enable && in_sync;
            counted     <= checked;
            if (!in_sync || !enable) begin
                seed    <= data_word[127:97];
                in_sync <= enable && consistent && seed_live;
            end else begin
                seed <= predicted[127:97];
                if (checked && word_errors > LOSS_ERRORS)
                    in_sync <= 1'b0;
            end

            // add the word count, holding at full scale
            if (clear)
                error_count <= '0;
            else if (enable && counted)
                error_count <= total[32] ? 32'hFFFF_FFFF : total[31:0];
        end
    end

endmodule
