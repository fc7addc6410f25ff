// Pattern-enabled Alexander detector

module phase_detector (
    input  logic              ck250,
    input  logic              rst_n,
    input  logic [63:0]       load_data,
    input  logic [63:0]       load_edge,
    input  logic              mid_word,
    input  logic [15:0]       mask,
    input  logic              falling_enable,
    input  logic [4:0]        slew_run,
    input  logic              votes_ignored,
    output logic signed [1:0] vote,
    output logic              active,
    output logic signed [2:0] word_vote,
    output logic              word_active,
    output logic              word_transition,
    output logic              word_slip,
    output logic              word_slew
);

    logic [4:0]  data_history;
    logic [1:0]  edge_history;
    logic [68:0] data;
    logic [63:0] edge_sample;
    logic [63:0] first, second;
    logic [63:0] enabled, early, slipped, changed;
    logic [15:0] mask_copy;
    logic        falling_copy;
    logic [7:0][3:0] enabled_part, early_part, enabled_group, early_group;
    logic [6:0]  enabled_count, early_count;
    logic [7:0]  twice_early;
    logic        transition, slip;
    logic        half_transition, half_slip;
    logic        last_active, last_transition, last_slip, last_slewing, slewing;
    logic signed [1:0] last_vote, run_sign;
    logic [4:0]  run_length;

    // line up five earlier data bits and two earlier edges with this load
    // Decision m is the data pair (data[m + 2], data[m + 3]) and edge_sample[m] between them.
    assign data        = {load_data, data_history};
    assign edge_sample = {load_edge[61:0], edge_history};

    // decide every pair: pattern is 8 before2 + 4 before1 + 2 after1 + after2
    function automatic logic [63:0] patterned(input logic [15:0] enables, input logic [63:0] before2,
                                              input logic [63:0] before1, input logic [63:0] after1,
                                              input logic [63:0] after2);
        logic [63:0] result;
        result = '0;
        for (int pattern = 0; pattern < 16; pattern++)
            result |= {64{enables[pattern]}} & (pattern[3] ? before2 : ~before2) & (pattern[2] ? before1 : ~before1)
                      & (pattern[1] ? after1 : ~after1) & (pattern[0] ? after2 : ~after2);
        return result;
    endfunction

    // take the settings into ck250 once, away from the vote's path
    always_ff @(posedge ck250) begin
        mask_copy    <= mask;
        falling_copy <= falling_enable;
    end

    assign first   = data[65:2];
    assign second  = data[66:3];
    assign enabled = patterned(mask_copy, data[63:0], data[64:1], data[67:4], data[68:5])
                     & ((~first & second) | ({64{falling_copy}} & first & ~second));
    assign early   = enabled & ~(edge_sample ^ first);
    assign changed = first ^ second;
    assign slipped = ~changed & (edge_sample ^ first);

    // count early and enabled decisions in groups of eight
    for (genvar group = 0; group < 8; group++) begin : groups
        popcount #(.WIDTH(8), .COUNT_BITS(4)) count_enabled (.bits(enabled[8 * group +: 8]),
                                                             .count(enabled_part[group]));
        popcount #(.WIDTH(8), .COUNT_BITS(4)) count_early (.bits(early[8 * group +: 8]),
                                                           .count(early_part[group]));
    end

    assign transition = |changed;
    assign slip       = |slipped;

    // register the group counts of the half word
    // The register sits where the vote's register was, so the loop keeps its cycle count. The
    // groups are summed and the vote formed in the next cycle, beside the filter's candidates.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            data_history    <= '0;
            edge_history    <= '0;
            enabled_group   <= '0;
            early_group     <= '0;
            half_transition <= 1'b0;
            half_slip       <= 1'b0;
        end else begin
            data_history    <= load_data[63:59];
            edge_history    <= load_edge[63:62];
            enabled_group   <= enabled_part;
            early_group     <= early_part;
            half_transition <= transition;
            half_slip       <= slip;
        end
    end

    // sum the groups as a balanced tree
    function automatic logic [6:0] group_sum(input logic [7:0][3:0] parts);
        logic [4:0] pairs [4];
        logic [5:0] quads [2];
        for (int index = 0; index < 4; index++)
            pairs[index] = {1'b0, parts[2 * index]} + {1'b0, parts[2 * index + 1]};
        for (int index = 0; index < 2; index++)
            quads[index] = {1'b0, pairs[2 * index]} + {1'b0, pairs[2 * index + 1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    assign enabled_count = group_sum(enabled_group);
    assign early_count   = group_sum(early_group);
    assign twice_early   = {early_count, 1'b0};
    assign active        = |enabled_group;

    // vote the half word: early means the phase must move later
    always_comb begin
        if (twice_early > {1'b0, enabled_count})
            vote = 2'sd1;
        else if (twice_early < {1'b0, enabled_count})
            vote = -2'sd1;
        else
            vote = 2'sd0;
    end

    // track runs of equal votes; a zero vote neither starts nor extends a run
    // Restart the run while the loop filter ignores the votes (held, cleared or walking). A code
    // held through signal detect draws votes of one sign, and a run carried from there would mark
    // the first lock block after the walk as slewing.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            run_sign   <= '0;
            run_length <= '0;
        end else if (votes_ignored) begin
            run_sign   <= '0;
            run_length <= '0;
        end else if (vote != 0) begin
            if (vote == run_sign) begin
                if (!(&run_length))
                    run_length <= run_length + 5'd1;
            end else begin
                run_sign   <= vote;
                run_length <= 5'd1;
            end
        end
    end

    assign slewing = run_length > slew_run;

    // pair the half words for ck125
    // The word figures change only where ck125 falls, so ck125 reads them half a ck250 period
    // after they settle.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            last_vote       <= '0;
            last_active     <= 1'b0;
            last_transition <= 1'b0;
            last_slip       <= 1'b0;
            last_slewing    <= 1'b0;
            word_vote       <= '0;
            word_active     <= 1'b0;
            word_transition <= 1'b0;
            word_slip       <= 1'b0;
            word_slew       <= 1'b0;
        end else begin
            last_vote       <= vote;
            last_active     <= active;
            last_transition <= half_transition;
            last_slip       <= half_slip;
            last_slewing    <= slewing;
            if (mid_word) begin
                word_vote       <= {vote[1], vote} + {last_vote[1], last_vote};
                word_active     <= active || last_active;
                word_transition <= half_transition || last_transition;
                word_slip       <= half_slip || last_slip;
                word_slew       <= slewing || last_slewing;
            end
        end
    end

endmodule
