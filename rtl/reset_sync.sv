// Reset synchroniser

module reset_sync (
    input  logic clock,
    input  logic rst_n,
    output logic sync_n
);

    logic stage;

    // assert at once, release on the second edge
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            stage  <= 1'b0;
            sync_n <= 1'b0;
        end else begin
            stage  <= 1'b1;
            sync_n <= stage;
        end
    end

endmodule
