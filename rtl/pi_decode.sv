// Interpolator steering decode

module pi_decode #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [5:0]  target,
    output logic [5:0]  code,
    output logic [15:0] steer,
    output logic        sign_i,
    output logic        sign_q,
    output logic        settled
);

    // Johnson steering and quadrant signs of one code, 1 = cell on the Q pair
    function automatic logic [17:0] canonical(input logic [5:0] value);
        logic [15:0] cells;
        for (int index = 0; index < 16; index++)
            cells[index] = value[4] ? (index >= value[3:0]) : (index < value[3:0]);
        return {value[5], value[5] ^ value[4], cells};
    endfunction

    localparam logic [17:0] RESET_LINES = canonical(RESET_CODE);
    localparam logic [17:0] RESET_UP    = canonical(RESET_CODE + 6'd1);
    localparam logic [17:0] RESET_DOWN  = canonical(RESET_CODE - 6'd1);

    logic [5:0]  distance, next_code;
    logic [17:0] next_lines, here_lines, up_lines, down_lines;
    logic        forward, empty_i, empty_q;

    // The patterns of code + 1 and code - 1 are registered beside the code, so a step only
    // chooses between them.
    assign distance   = target - code;
    assign forward    = distance <= 6'd32;
    assign next_code  = forward ? code + 6'd1 : code - 6'd1;
    assign next_lines = forward ? up_lines : down_lines;
    assign empty_i    = &steer;
    assign empty_q    = ~|steer;
    assign settled    = (code == target) && ({sign_q, sign_i} == here_lines[17:16]);

    // change one line a cycle: a sign only while its pair carries no cell, else one cell
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            code       <= RESET_CODE;
            steer      <= RESET_LINES[15:0];
            sign_i     <= RESET_LINES[16];
            sign_q     <= RESET_LINES[17];
            here_lines <= RESET_LINES;
            up_lines   <= RESET_UP;
            down_lines <= RESET_DOWN;
        end else if (code != target) begin
            if (sign_i != next_lines[16] && empty_i)
                sign_i <= next_lines[16];
            else if (sign_q != next_lines[17] && empty_q)
                sign_q <= next_lines[17];
            else begin
                steer <= next_lines[15:0];
                code  <= next_code;
                if (forward) begin
                    down_lines <= here_lines;
                    here_lines <= up_lines;
                    up_lines   <= canonical(code + 6'd2);
                end else begin
                    up_lines   <= here_lines;
                    here_lines <= down_lines;
                    down_lines <= canonical(code - 6'd2);
                end
            end
        end else begin
            if (sign_i != here_lines[16] && empty_i)
                sign_i <= here_lines[16];
            else if (sign_q != here_lines[17] && empty_q)
                sign_q <= here_lines[17];
        end
    end

endmodule
