// 1:2 word capture

module word_1to2 (
    input  logic         ck250,
    input  logic         ck125,
    input  logic         rst250_n,
    input  logic         rst125_n,
    input  logic [127:0] samples,
    output logic [63:0]  load_data,
    output logic [63:0]  load_edge,
    output logic         mid_word,
    output logic [127:0] data_word,
    output logic [127:0] edge_word
);

    logic [63:0]  held_data, held_edge;
    logic [63:0]  half_data, half_edge;
    logic [63:0]  early_data, early_edge;
    logic [127:0] hold_data, hold_edge;
    logic         ck125_seen;

    // restore time order within one load
    // load_edge[j] is the edge sample just ahead of load_data[j]
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            for (int o = 0; o < 4; o++) begin
                load_data[8 * k + 2 * o]     = samples[8 * (8 + o) + k];
                load_data[8 * k + 2 * o + 1] = samples[8 * o + k];
                load_edge[8 * k + 2 * o]     = samples[8 * (4 + o) + k];
                load_edge[8 * k + 2 * o + 1] = samples[8 * (12 + o) + k];
            end
        end
    end

    // find the ck250 edge where ck125 falls
    // ck125 is sampled half a ck250 period away from both of its edges, so the word
    // registers below never change on a ck125 rising edge.
    always_ff @(negedge ck250 or negedge rst250_n) begin
        if (!rst250_n) ck125_seen <= 1'b0;
        else           ck125_seen <= ck125;
    end
    assign mid_word = ck125_seen;

    // capture loads and take each half word's last edge from the next load
    always_ff @(posedge ck250 or negedge rst250_n) begin
        if (!rst250_n) begin
            held_data  <= '0;
            held_edge  <= '0;
            half_data  <= '0;
            half_edge  <= '0;
            early_data <= '0;
            early_edge <= '0;
            hold_data  <= '0;
            hold_edge  <= '0;
        end else begin
            held_data  <= load_data;
            held_edge  <= load_edge;
            half_data  <= held_data;
            half_edge  <= {load_edge[0], held_edge[63:1]};
            early_data <= half_data;
            early_edge <= half_edge;
            if (mid_word) begin
                hold_data <= {half_data, early_data};
                hold_edge <= {half_edge, early_edge};
            end
        end
    end

    // hand the word to ck125
    always_ff @(posedge ck125 or negedge rst125_n) begin
        if (!rst125_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else begin
            data_word <= hold_data;
            edge_word <= hold_edge;
        end
    end

endmodule
