// Reset testbench

`timescale 1ps / 1ps

module reset_tb;

    logic         ck250 = 1'b0, ck125 = 1'b0, refclk = 1'b0, rst_n = 1'b0;
    logic [127:0] samples;
    logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]   paddr = 8'bx;
    logic [31:0]  pwdata = 32'bx;
    wire  [127:0] data_word, edge_word;
    wire  [15:0]  steer_d, steer_e;
    wire          sign_d_i, sign_d_q, sign_e_i, sign_e_q, locked, pready, pslverr;
    wire  [31:0]  prdata;
    integer       unknown, seed;

    kerla_logic dut (.*);

    // clocks: ck125 rises with every other ck250 edge, refclk runs on its own
    always #2000 ck250 = ~ck250;
    always #4000 ck125 = ~ck125;
    always #3200 refclk = ~refclk;

    // count output bits that are X or Z
    function automatic integer unknown_bits(input logic [511:0] value);
        integer count;
        count = 0;
        for (int index = 0; index < 512; index++)
            if (value[index] === 1'bx || value[index] === 1'bz)
                count = count + 1;
        return count;
    endfunction

    initial begin
        seed = 1;
        if ($value$plusargs("seed=%d", seed))
            $display("seed = %0d", seed);

        // hold random samples through reset and after it
        samples = {$random(seed), $random(seed), $random(seed), $random(seed)};
        #1000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        #400000;

        unknown = unknown_bits({data_word, edge_word, steer_d, steer_e, sign_d_i, sign_d_q,
                                sign_e_i, sign_e_q, locked, prdata, pready, pslverr});
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
