// Interpolator decode dump

`timescale 1ps / 1ps

module pi_decode_tb;

    logic        ck250 = 1'b0, rst_n = 1'b0;
    logic [5:0]  target = 6'd0;
    wire  [5:0]  code;
    wire  [15:0] steer;
    wire         sign_i, sign_q, settled;
    logic [17:0] previous;
    wire  [17:0] lines = {sign_q, sign_i, steer};
    integer      changes, line_faults, sign_faults, cycles;

    pi_decode dut (.*);

    always #2000 ck250 = ~ck250;

    // count lines that change in one cycle and signs that change while their pair carries a cell
    always @(posedge ck250) begin
        previous = lines;
        #1;
        changes = 0;
        for (int line = 0; line < 18; line++)
            changes = changes + (previous[line] != lines[line]);
        if (changes > 1)
            line_faults = line_faults + 1;
        if (previous[16] != sign_i && !(&previous[15:0] && &steer))
            sign_faults = sign_faults + 1;
        if (previous[17] != sign_q && !(~|previous[15:0] && ~|steer))
            sign_faults = sign_faults + 1;
    end

    task automatic settle(input logic [5:0] code_to);
        target = code_to;
        cycles = 0;
        @(posedge ck250);
        while (!settled && cycles < 200) begin
            @(posedge ck250);
            cycles = cycles + 1;
        end
        #100;
    endtask

    initial begin
        line_faults = 0;
        sign_faults = 0;
        #5000 rst_n = 1'b1;

        // walk the 64 codes in order, as the interpolator bench sweeps them
        for (int step = 0; step < 64; step++) begin
            settle(step[5:0]);
            $write("vector %0d", code);
            for (int line = 0; line < 16; line++)
                $write(" %0d", steer[line]);
            $write(" %0d %0d\n", sign_i, sign_q);
        end

        // walk back, then jump across half the circle both ways
        for (int step = 62; step >= 0; step--)
            settle(step[5:0]);
        settle(6'd5);
        settle(6'd37);
        settle(6'd5);
        settle(6'd48);
        settle(6'd15);
        $display("line_faults = %0d", line_faults);
        $display("sign_faults = %0d", sign_faults);
        $finish;
    end

endmodule
