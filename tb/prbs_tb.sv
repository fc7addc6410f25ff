// PRBS checker testbench

`timescale 1ps / 1ps

module prbs_tb;

    localparam integer WORDS = 64;

    logic         ck125 = 1'b0, rst_n = 1'b0, prbs31 = 1'b0;
    logic [127:0] data_word = '0;
    logic [127:0] words [0:WORDS-1];
    wire          in_sync;
    wire  [31:0]  error_count;
    string        path;
    integer       count;

    prbs dut (.ck125(ck125), .rst_n(rst_n), .data_word(data_word), .enable(1'b1), .prbs31(prbs31),
              .clear(1'b0), .in_sync(in_sync), .error_count(error_count));

    always #4000 ck125 = ~ck125;

    initial begin
        if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("give +words= and +count=");
            $finish;
        end
        prbs31 = $test$plusargs("prbs31");
        $readmemh(path, words, 0, count - 1);
        #9000 rst_n = 1'b1;

        // one word a cycle, then report once the last word is counted, before it repeats
        for (int word = 0; word < count; word++) begin
            @(posedge ck125);
            #100 data_word = words[word];
        end
        @(posedge ck125);
        #100 $display("in_sync = %0d", in_sync);
        $display("error_count = %0d", error_count);
        $finish;
    end

endmodule
