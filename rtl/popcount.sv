// Population count

module popcount #(
    parameter int WIDTH = 64,
    parameter int COUNT_BITS = 7
) (
    input  logic [WIDTH-1:0]      bits,
    output logic [COUNT_BITS-1:0] count
);

    localparam int STAGES = $clog2(WIDTH);

    // low half of every field of 2 span bits, one mask a stage
    function automatic logic [STAGES*WIDTH-1:0] field_masks();
        logic [STAGES*WIDTH-1:0] masks;
        masks = '0;
        for (int stage = 0; stage < STAGES; stage++)
            for (int index = 0; index < WIDTH; index++)
                masks[stage * WIDTH + index] = ((index >> stage) & 1) == 0;
        return masks;
    endfunction

    localparam logic [STAGES*WIDTH-1:0] MASKS = field_masks();

    // add neighbouring fields in place, doubling the field each stage
    // No carry leaves a field, because the masked halves of a field hold at most half its range.
    function automatic logic [WIDTH-1:0] fold(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] sum;
        sum = value;
        for (int stage = 0; stage < STAGES; stage++)
            sum = (sum & MASKS[stage * WIDTH +: WIDTH]) + ((sum >> (1 << stage)) & MASKS[stage * WIDTH +: WIDTH]);
        return sum;
    endfunction

    assign count = COUNT_BITS'(fold(bits));

endmodule
