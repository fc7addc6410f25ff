// 1:8 shift-and-load stage of kit cells

module deser8 (
    input  wire [15:0]  s,
    input  wire         ck1g,
    input  wire         rst_n,
    output wire [127:0] w,
    output wire         ck250,
    output wire         ck125
);

    wire ckr, ckf, ckr0, ckf0, ckr0_n;
    wire rst_a, rst_b, rst_l;
    wire [1:0] johnson, johnson_n;
    wire ck250_tap, ck125_q, ck125_n;
    wire [63:0] rise, fall;

    // drive the first rank's own sampling nets
    // Each net carries only the sixteen first-rank flip-flops (and the Johnson ring on ckr0), so
    // its insertion delay stays short.
    // One inverter on the falling net is matched by two on the rising net, the second sized up.
    sg13g2_inv_4 xckf0  (.Y(ckf0), .A(ck1g));
    sg13g2_inv_4 xckr0a (.Y(ckr0_n), .A(ck1g));
    sg13g2_inv_8 xckr0b (.Y(ckr0), .A(ckr0_n));

    // drive the shift and divider nets
    // The falling net is taken from ckr0_n so that ck1g carries no more than three cell inputs.
    sg13g2_buf_8 xckr (.X(ckr), .A(ck1g));
    sg13g2_buf_8 xckf (.X(ckf), .A(ckr0_n));

    // buffer the reset
    sg13g2_buf_8  xrsta (.X(rst_a), .A(rst_n));
    sg13g2_buf_8  xrstb (.X(rst_b), .A(rst_n));
    sg13g2_buf_16 xrstl (.X(rst_l), .A(rst_n));

    // shift each stream on both edges
    // rise[4*i + k] and fall[4*i + k] hold stream i's sample k ck1g cycles back
    genvar i, k;
    generate
        for (i = 0; i < 16; i = i + 1) begin : stream
            for (k = 0; k < 4; k = k + 1) begin : stage
                wire rise_n, fall_n;
                if (k == 0) begin : first
                    sg13g2_dfrbp_1 xr (.Q(rise[4*i]), .Q_N(rise_n), .CLK(ckr0), .D(s[i]), .RESET_B(rst_a));
                    sg13g2_dfrbp_1 xf (.Q(fall[4*i]), .Q_N(fall_n), .CLK(ckf0), .D(s[i]), .RESET_B(rst_b));
                end else begin : later
                    sg13g2_dfrbp_1 xr (.Q(rise[4*i+k]), .Q_N(rise_n), .CLK(ckr), .D(rise[4*i+k-1]),
                                       .RESET_B(rst_a));
                    sg13g2_dfrbp_1 xf (.Q(fall[4*i+k]), .Q_N(fall_n), .CLK(ckf), .D(fall[4*i+k-1]),
                                       .RESET_B(rst_b));
                end
            end
        end
    endgenerate

    // divide ck1g by four in a two-stage Johnson ring
    // The ring shares ckr0 with the first rising rank so that ck250 follows that rank's change in
    // zero-delay simulation too. On ckr, one cell nearer ck1g, Icarus at times loaded the previous sample.
    sg13g2_dfrbp_1 xj0 (.Q(johnson[0]), .Q_N(johnson_n[0]), .CLK(ckr0), .D(johnson_n[1]), .RESET_B(rst_a));
    sg13g2_dfrbp_1 xj1 (.Q(johnson[1]), .Q_N(johnson_n[1]), .CLK(ckr0), .D(johnson[0]), .RESET_B(rst_a));

    // drive the load clock
    // The load takes the rising samples of the same ck1g edge and the falling samples of the
    // edge before, so its clock must arrive after the rising rank's clock-to-Q and before the
    // next falling rank's. Two buffers place it in that window at every corner; a delay cell
    // here put it past the falling rank's change at ss_hot.
    sg13g2_buf_2  xck250a (.X(ck250_tap), .A(johnson[0]));
    sg13g2_buf_16 xck250b (.X(ck250), .A(ck250_tap));

    // load time order, earliest first
    // w[8*i + 2*j] is a falling sample and w[8*i + 2*j + 1] the rising sample half a cycle later
    generate
        for (i = 0; i < 16; i = i + 1) begin : word
            for (k = 0; k < 4; k = k + 1) begin : pair
                wire early_n, late_n;
                sg13g2_dfrbp_1 xe (.Q(w[8*i+2*k]), .Q_N(early_n), .CLK(ck250), .D(fall[4*i+3-k]),
                                   .RESET_B(rst_l));
                sg13g2_dfrbp_1 xl (.Q(w[8*i+2*k+1]), .Q_N(late_n), .CLK(ck250), .D(rise[4*i+3-k]),
                                   .RESET_B(rst_l));
            end
        end
    endgenerate

    // divide ck250 by two for the word clock
    sg13g2_dfrbp_1 xw  (.Q(ck125_q), .Q_N(ck125_n), .CLK(ck250), .D(ck125_n), .RESET_B(rst_l));
    sg13g2_buf_4   xck125 (.X(ck125), .A(ck125_q));

endmodule
