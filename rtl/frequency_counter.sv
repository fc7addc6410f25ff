// Reference clock count for ck125

module frequency_counter (
    input  logic        refclk,
    input  logic        ck125,
    input  logic        rstref_n,
    input  logic        rst125_n,
    output logic [23:0] count
);

    logic [23:0] binary, gray;
    logic [23:0] gray_meta, gray_sync;
    logic [23:0] decoded;

    // count refclk in its own domain and publish it Gray-coded
    always_ff @(posedge refclk or negedge rstref_n) begin
        if (!rstref_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 24'd1;
            gray   <= binary ^ (binary >> 1);
        end
    end

    // take the Gray count through two ck125 stages, then decode it
    function automatic logic [23:0] binary_of(input logic [23:0] value);
        logic [23:0] result;
        result[23] = value[23];
        for (int index = 22; index >= 0; index--)
            result[index] = result[index + 1] ^ value[index];
        return result;
    endfunction

    assign decoded = binary_of(gray_sync);

    always_ff @(posedge ck125 or negedge rst125_n) begin
        if (!rst125_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= decoded;
        end
    end

endmodule
