// Logic bench top
`timescale 1ps / 1fs

module kerla_logic_bench;
  logic ck250 = 1'b0;
  logic ck125 = 1'b0;
  logic rst_n = 1'b0;
  logic refclk = 1'b0;
  logic [127:0] samples = '0;
  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic go = 1'b0;
  integer low_fs = 2000000;
  logic [127:0] samples_next = '0;
  integer low_next = 2000000;
  logic twice = 1'b0;

  wire [127:0] data_word;
  wire [127:0] edge_word;
  wire [15:0] steer_d;
  wire [15:0] steer_e;
  wire sign_d_i, sign_d_q, sign_e_i, sign_e_q;
  wire locked;
  wire [31:0] prdata;
  wire pready, pslverr;

  kerla_logic dut (
    .ck250(ck250), .ck125(ck125), .rst_n(rst_n), .refclk(refclk), .samples(samples),
    .data_word(data_word), .edge_word(edge_word),
    .steer_d(steer_d), .sign_d_i(sign_d_i), .sign_d_q(sign_d_q),
    .steer_e(steer_e), .sign_e_i(sign_e_i), .sign_e_q(sign_e_q),
    .locked(locked),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr)
  );

  // read every line the bench follows in one access a cycle
  // The sequencer's state and walk flag time lock from the arrival at a forced start code.
  wire [39:0] lines = {dut.control.state, dut.control.walking, locked, sign_e_q, sign_e_i, steer_e,
                       sign_d_q, sign_d_i, steer_d};

  // hold the lines of the last rising edge and the decode registers that set the next lines
  logic [39:0] lines_before = '0;
  wire [23:0] decode = {dut.edge_target, dut.edge_code, dut.loop_code, dut.data_code};

  always @(posedge ck250) lines_before <= lines;

  // run ck250 and ck125 from the first go
  // The harness writes each cycle's low time 1 ns after the rising edge, and may write the next
  // cycle's load and low time with it; those are taken 0.5 ns after the next rising edge.
  initial begin
    @(posedge go);
    forever begin
      ck250 = 1'b1;
      ck125 = ~ck125;
      #500;
      if (twice) begin
        samples = samples_next;
        low_fs = low_next;
        twice = 1'b0;
      end
      #1500;
      ck250 = 1'b0;
      #(low_fs / 1000.0);
    end
  end

  // run the reference on its own period and start phase, both in fs
  integer refclk_half_fs;
  integer refclk_phase_fs;
  initial begin
    if (!$value$plusargs("refclk_half_fs=%d", refclk_half_fs)) refclk_half_fs = 3200002;
    if (!$value$plusargs("refclk_phase_fs=%d", refclk_phase_fs)) refclk_phase_fs = 0;
    #(refclk_phase_fs / 1000.0);
    forever #(refclk_half_fs / 1000.0) refclk = ~refclk;
  end
endmodule
