// 1:2 capture testbench

`timescale 1ps / 1ps

module word_1to2_tb;

    localparam integer LOADS = 16;

    logic         ck250 = 1'b0, ck125 = 1'b0, rst_n = 1'b0;
    logic [127:0] samples = '0;
    logic [127:0] loads [0:LOADS-1];
    wire  [63:0]  load_data, load_edge;
    wire          mid_word;
    wire  [127:0] data_word, edge_word;
    string        path;

    word_1to2 dut (.ck250(ck250), .ck125(ck125), .rst250_n(rst_n), .rst125_n(rst_n), .samples(samples),
                   .load_data(load_data), .load_edge(load_edge), .mid_word(mid_word),
                   .data_word(data_word), .edge_word(edge_word));

    always #2000 ck250 = ~ck250;
    always #4000 ck125 = ~ck125;

    initial begin
        if (!$value$plusargs("loads=%s", path)) begin
            $display("no +loads= file given");
            $finish;
        end
        $readmemh(path, loads);
        #1000 rst_n = 1'b1;

        // present one load a ck250 cycle, changing just after the edge as deser8 does
        for (int load = 0; load < LOADS; load++) begin
            @(posedge ck250);
            #200 samples = loads[load];
        end
        repeat (8) @(posedge ck250);
        $finish;
    end

    // print every word
    always @(posedge ck125) begin
        #1000;
        if (rst_n)
            $display("word %h %h", data_word, edge_word);
    end

endmodule
