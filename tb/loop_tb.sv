// Closed-loop testbench on an ideal NRZ source

`timescale 1ps / 1ps

module loop_tb;

    localparam integer BITS = 1 << 21;

    logic         ck250 = 1'b0, ck125 = 1'b0, refclk = 1'b0, rst_n = 1'b0;
    logic [127:0] samples = '0;
    logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0;
    wire  [127:0] data_word, edge_word;
    wire  [15:0]  steer_d, steer_e;
    wire          sign_d_i, sign_d_q, sign_e_i, sign_e_q, locked, pready, pslverr;
    wire  [31:0]  prdata;

    logic         source [0:BITS-1];
    real          ppm, jitter, start_ui, refclk_half;
    integer       seed, load, words, stop_bit, status, lock_word, turns, last_code;
    logic [63:0]  data_bits, edge_bits;
    logic [31:0]  read_value;

    kerla_logic dut (.*);

    // clocks
    always #2000 ck250 = ~ck250;
    always #4000 ck125 = ~ck125;
    always #(refclk_half) refclk = ~refclk;

    // sampling instant of data bit k in UI, from the code that steers the data interpolator
    function automatic real instant(input integer k, input integer code);
        return k + 0.5 + start_ui + code / 32.0 - ppm * 1e-6 * k
               + jitter * (($random(seed) % 1000) / 1000.0);
    endfunction

    function automatic logic bit_at(input real time_ui);
        integer index;
        index = $rtoi(time_ui < 0.0 ? time_ui - 1.0 : time_ui);
        if (index < 0 || index >= stop_bit)
            return 1'b0;
        return source[index];
    endfunction

    // sample one 64-bit load at the present code, unwrapped, and place it as deser8 does
    task automatic next_load();
        integer code, k, j, o;
        real at;
        logic [127:0] packed_load;
        code = dut.data_code;
        turns = turns + ((code - last_code + 96) % 64 - 32) - (code - last_code);
        last_code = code;
        code = code + turns;
        for (j = 0; j < 64; j++) begin
            at = instant(64 * load + j, code);
            data_bits[j] = bit_at(at);
            edge_bits[j] = bit_at(at - 0.5);
        end
        for (k = 0; k < 8; k++)
            for (o = 0; o < 4; o++) begin
                packed_load[8 * (8 + o) + k]  = data_bits[8 * k + 2 * o];
                packed_load[8 * o + k]        = data_bits[8 * k + 2 * o + 1];
                packed_load[8 * (4 + o) + k]  = edge_bits[8 * k + 2 * o];
                packed_load[8 * (12 + o) + k] = edge_bits[8 * k + 2 * o + 1];
            end
        samples = packed_load;
        load = load + 1;
    endtask

    always @(posedge ck250) if (rst_n) #100 next_load();

    task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
        @(posedge ck125) #100;
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value;
        @(posedge ck125) #100;
        penable = 1'b1;
        @(posedge ck125) #100;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
        @(posedge ck125) #100;
        psel = 1'b1; paddr = address;
        @(posedge ck125) #100;
        penable = 1'b1;
        #100 value = prdata;
        @(posedge ck125) #100;
        psel = 1'b0; penable = 1'b0;
    endtask

    initial begin
        integer n;
        logic [6:0] lfsr;
        if (!$value$plusargs("ppm=%f", ppm)) ppm = 200.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("words=%d", words)) words = 20000;
        if (!$value$plusargs("stop=%d", stop_bit)) stop_bit = BITS;
        jitter = 0.04;
        start_ui = 0.37;
        load = 0;
        turns = 0;
        last_code = 0;
        lock_word = -1;
        refclk_half = 3200.0 * (1.0 + ppm * 1e-6);

        // PRBS7, b[n] = b[n-7] ^ b[n-6]
        lfsr = 7'h7F;
        for (n = 0; n < BITS; n++) begin
            source[n] = lfsr[6] ^ lfsr[5];
            lfsr = {lfsr[5:0], source[n]};
        end

        #10000 rst_n = 1'b1;

        // hold the sequencer, then shorten the frequency window to 4096 words: 5120 counts nominal
        apb_write(8'h00, 32'h10);
        apb_write(8'h20, 32'd4096);
        apb_write(8'h24, {8'd18, 24'd5120});
        if ($value$plusargs("start=%d", n))
            apb_write(8'h2C, 32'h100 | n);
        apb_write(8'h00, $test$plusargs("skip") ? 32'h15 : 32'h11);

        repeat (words) begin
            @(posedge ck125);
            if (locked && lock_word < 0) begin
                lock_word = load / 2;
                $display("locked at word %0d, code %0d", lock_word, dut.data_code);
                apb_write(8'h38, 32'd0);
            end
        end
        apb_read(8'h34, read_value);
        $display("status = %08h state = %0d", read_value, read_value[1:0]);
        apb_read(8'h40, read_value);
        $display("frequency_count = %0d", read_value);
        apb_read(8'h44, read_value);
        $display("integral = %0d", $signed(read_value));
        apb_read(8'h38, read_value);
        $display("prbs_errors = %0d", read_value);
        apb_read(8'h3C, read_value);
        $display("data_code = %0d", read_value[5:0]);
        $display("lock_word = %0d", lock_word);
        $finish;
    end

endmodule
