// Population count

module popcount #(
    parameter int WIDTH = 64,
    parameter int COUNT_BITS = 7
) (
    input  logic [WIDTH-1:0]      bits,
    output logic [COUNT_BITS-1:0] count
);

    // add pairs in a tree: node i sums nodes 2i + 1 and 2i + 2, the leaves hold the bits
    // Continuous assignments keep a change on one bit to its own path in event-driven simulation.
    wire [COUNT_BITS-1:0] node [0:2*WIDTH-2];

    for (genvar leaf = 0; leaf < WIDTH; leaf++) begin : leaves
        assign node[WIDTH - 1 + leaf] = COUNT_BITS'(bits[leaf]);
    end

    for (genvar index = 0; index < WIDTH - 1; index++) begin : sums
        assign node[index] = node[2 * index + 1] + node[2 * index + 2];
    end

    assign count = node[0];

endmodule
