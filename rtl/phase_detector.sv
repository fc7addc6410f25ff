// Pattern-enabled Alexander detector

module phase_detector (
    input  logic              ck250,
    input  logic              rst_n,
    input  logic [63:0]       load_data,
    input  logic [63:0]       load_edge,
    input  logic              mid_word,
    input  logic [15:0]       mask,
    input  logic              falling_enable,
    output logic signed [1:0] vote,
    output logic              active,
    output logic signed [2:0] word_vote,
    output logic              word_active,
    output logic              word_transition,
    output logic              word_slip
);

    logic [4:0]  data_history;
    logic [1:0]  edge_history;
    logic [68:0] data;
    logic [63:0] edge_sample;
    logic [63:0] enabled, early, slipped, changed;
    logic [6:0]  enabled_count, early_count;
    logic [7:0]  twice_early;
    logic        transition, slip;
    logic        half_transition, half_slip;
    logic        last_active, last_transition, last_slip;
    logic signed [1:0] last_vote;

    // line up five earlier data bits and two earlier edges with this load
    // Decision m is the data pair (data[m + 2], data[m + 3]) and edge_sample[m] between them.
    assign data        = {load_data, data_history};
    assign edge_sample = {load_edge[61:0], edge_history};

    // decide every pair: pattern is 8 before2 + 4 before1 + 2 after1 + after2
    always_comb begin
        for (int m = 0; m < 64; m++) begin
            enabled[m] = mask[{data[m], data[m + 1], data[m + 4], data[m + 5]}]
                         && ((!data[m + 2] && data[m + 3])
                             || (falling_enable && data[m + 2] && !data[m + 3]));
            early[m]   = enabled[m] && (edge_sample[m] == data[m + 2]);
            changed[m] = data[m + 2] != data[m + 3];
            slipped[m] = (data[m + 2] == data[m + 3]) && (edge_sample[m] != data[m + 2]);
        end
    end

    // count early and enabled decisions
    always_comb begin
        enabled_count = '0;
        early_count   = '0;
        for (int m = 0; m < 64; m++) begin
            enabled_count = enabled_count + 7'(enabled[m]);
            early_count   = early_count + 7'(early[m]);
        end
        twice_early = {early_count, 1'b0};
        transition  = |changed;
        slip        = |slipped;
    end

    // register the half word's vote: early means the phase must move later
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            data_history    <= '0;
            edge_history    <= '0;
            vote            <= '0;
            active          <= 1'b0;
            half_transition <= 1'b0;
            half_slip       <= 1'b0;
        end else begin
            data_history    <= load_data[63:59];
            edge_history    <= load_edge[63:62];
            active          <= enabled_count != 0;
            half_transition <= transition;
            half_slip       <= slip;
            if (twice_early > {1'b0, enabled_count})
                vote <= 2'sd1;
            else if (twice_early < {1'b0, enabled_count})
                vote <= -2'sd1;
            else
                vote <= 2'sd0;
        end
    end

    // pair the half words for ck125
    // The word figures change only where ck125 falls, so ck125 reads them half a ck250 period
    // after they settle.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            last_vote       <= '0;
            last_active     <= 1'b0;
            last_transition <= 1'b0;
            last_slip       <= 1'b0;
            word_vote       <= '0;
            word_active     <= 1'b0;
            word_transition <= 1'b0;
            word_slip       <= 1'b0;
        end else begin
            last_vote       <= vote;
            last_active     <= active;
            last_transition <= half_transition;
            last_slip       <= half_slip;
            if (mid_word) begin
                word_vote       <= {vote[1], vote} + {last_vote[1], last_vote};
                word_active     <= active || last_active;
                word_transition <= half_transition || last_transition;
                word_slip       <= half_slip || last_slip;
            end
        end
    end

endmodule
