// PRBS checker

module prbs (
    input  logic         ck125,
    input  logic         rst_n,
    input  logic [127:0] data_word,
    input  logic         enable,
    input  logic         prbs31,
    input  logic         clear,
    output logic [31:0]  error_count
);

    logic [30:0]  tail;
    logic [158:0] bits;
    logic [127:0] errors;
    logic [7:0]   word_errors;
    logic [32:0]  total;

    // predict each bit from the received bits before it, so the checker needs no seed
    // The recurrences are b[n] = b[n-7] ^ b[n-6] and b[n] = b[n-31] ^ b[n-28], as in the model.
    // One bit in error therefore counts up to three times.
    assign bits = {data_word, tail};

    always_comb begin
        for (int n = 0; n < 128; n++) begin
            if (prbs31)
                errors[n] = bits[31 + n] ^ bits[n] ^ bits[3 + n];
            else
                errors[n] = bits[31 + n] ^ bits[24 + n] ^ bits[25 + n];
        end
        word_errors = '0;
        for (int n = 0; n < 128; n++)
            word_errors = word_errors + 8'(errors[n]);
        total = {1'b0, error_count} + {25'b0, word_errors};
    end

    // count errors, holding at full scale
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            tail        <= '0;
            error_count <= '0;
        end else begin
            tail <= data_word[127:97];
            if (clear)
                error_count <= '0;
            else if (enable)
                error_count <= total[32] ? 32'hFFFF_FFFF : total[31:0];
        end
    end

endmodule
