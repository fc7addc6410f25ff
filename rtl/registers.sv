// APB registers

module registers (
    input  logic               ck125,
    input  logic               rst_n,
    input  logic               psel,
    input  logic               penable,
    input  logic               pwrite,
    input  logic [7:0]         paddr,
    input  logic [31:0]        pwdata,
    output logic [31:0]        prdata,
    output logic               pready,
    output logic               pslverr,

    // settings
    output logic               run,
    output logic               falling_enable,
    output logic               skip_check,
    output logic               prbs31,
    output logic               prbs_enable,
    output logic [8:0]         kp_acquire,
    output logic [8:0]         kp_track,
    output logic [7:0]         ki,
    output logic [15:0]        integral_limit,
    output logic [15:0]        mask,
    output logic [5:0]         edge_trim,
    output logic [23:0]        signal_timeout,
    output logic [23:0]        frequency_timeout,
    output logic [23:0]        lock_timeout,
    output logic [23:0]        frequency_window,
    output logic [23:0]        frequency_target,
    output logic [7:0]         frequency_tolerance,
    output logic [5:0]         lock_window,
    output logic [5:0]         lock_active,
    output logic [6:0]         lock_balance,
    output logic [4:0]         slew_run,
    output logic [5:0]         start_code,
    output logic               start_enable,
    output logic [15:0]        slip_window,
    output logic               clear_errors,

    // status
    input  logic [1:0]         state,
    input  logic               locked,
    input  logic               walking,
    input  logic               track,
    input  logic               at_limit,
    input  logic               word_slip,
    input  logic               signal_timed_out,
    input  logic               frequency_timed_out,
    input  logic               frequency_failed,
    input  logic               frequency_passed,
    input  logic               lock_timed_out,
    input  logic               signal_lost,
    input  logic               lock_lost,
    input  logic [1:0]         gear,
    input  logic               prbs_sync,
    input  logic [31:0]        error_count,
    input  logic [5:0]         data_code,
    input  logic [5:0]         edge_code,
    input  logic [5:0]         loop_code,
    input  logic [23:0]        frequency_count,
    input  logic signed [17:0] integral
);

    localparam logic [7:0] CONTROL           = 8'h00;
    localparam logic [7:0] GAINS             = 8'h04;
    localparam logic [7:0] INTEGRAL          = 8'h08;
    localparam logic [7:0] MASK              = 8'h0C;
    localparam logic [7:0] EDGE_TRIM         = 8'h10;
    localparam logic [7:0] SIGNAL_TIMEOUT    = 8'h14;
    localparam logic [7:0] FREQUENCY_TIMEOUT = 8'h18;
    localparam logic [7:0] LOCK_TIMEOUT      = 8'h1C;
    localparam logic [7:0] FREQUENCY_WINDOW  = 8'h20;
    localparam logic [7:0] FREQUENCY_TARGET  = 8'h24;
    localparam logic [7:0] LOCK_WINDOW       = 8'h28;
    localparam logic [7:0] START_CODE        = 8'h2C;
    localparam logic [7:0] SLIP_WINDOW       = 8'h30;
    localparam logic [7:0] STATUS            = 8'h34;
    localparam logic [7:0] ERROR_COUNT       = 8'h38;
    localparam logic [7:0] CODE              = 8'h3C;
    localparam logic [7:0] FREQUENCY_COUNT   = 8'h40;
    localparam logic [7:0] INTEGRAL_READ     = 8'h44;

    logic [8:0]  sticky;
    logic [31:0] read_value;
    logic        mapped, write;
    logic [31:0] trim_read, integral_read;

    assign pready = 1'b1;
    assign write  = psel && penable && pwrite;

    assign trim_read     = {{26{edge_trim[5]}}, edge_trim};
    assign integral_read = {{14{integral[17]}}, integral};

    // decode the read address
    always_comb begin
        mapped     = 1'b1;
        read_value = '0;
        case (paddr)
            CONTROL:           read_value = {27'b0, prbs_enable, prbs31, skip_check, falling_enable, run};
            GAINS:             read_value = {7'b0, kp_track, 7'b0, kp_acquire};
            INTEGRAL:          read_value = {integral_limit, 8'b0, ki};
            MASK:              read_value = {16'b0, mask};
            EDGE_TRIM:         read_value = trim_read;
            SIGNAL_TIMEOUT:    read_value = {8'b0, signal_timeout};
            FREQUENCY_TIMEOUT: read_value = {8'b0, frequency_timeout};
            LOCK_TIMEOUT:      read_value = {8'b0, lock_timeout};
            FREQUENCY_WINDOW:  read_value = {8'b0, frequency_window};
            FREQUENCY_TARGET:  read_value = {frequency_tolerance, frequency_target};
            LOCK_WINDOW:       read_value = {3'b0, slew_run, 1'b0, lock_balance, 2'b0, lock_active, 2'b0, lock_window};
            START_CODE:        read_value = {23'b0, start_enable, 2'b0, start_code};
            SLIP_WINDOW:       read_value = {16'b0, slip_window};
            STATUS:            read_value = {13'b0, gear, sticky, 1'b0, prbs_sync, track, at_limit, walking, locked, state};
            ERROR_COUNT:       read_value = error_count;
            CODE:              read_value = {10'b0, loop_code, 2'b0, edge_code, 2'b0, data_code};
            FREQUENCY_COUNT:   read_value = {8'b0, frequency_count};
            INTEGRAL_READ:     read_value = integral_read;
            default:           mapped = 1'b0;
        endcase
    end

    // register the read data at the end of the setup phase
    // The access phase then drives prdata and pslverr from flops with no wait state, and they
    // hold until the next transfer's setup.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else if (psel && !penable) begin
            prdata  <= read_value;
            pslverr <= !mapped;
        end
    end

    // write the settings
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            run                 <= 1'b1;
            falling_enable      <= 1'b0;
            skip_check          <= 1'b0;
            prbs31              <= 1'b1;
            prbs_enable         <= 1'b1;
            kp_acquire          <= 9'd256;
            kp_track            <= 9'd16;
            ki                  <= 8'd64;
            integral_limit      <= 16'hC000;
            mask                <= 16'hFFFF;
            edge_trim           <= 6'd0;
            signal_timeout      <= 24'd4096;
            frequency_timeout   <= 24'd262144;
            lock_timeout        <= 24'd4096;
            frequency_window    <= 24'd65536;
            frequency_target    <= 24'd81920;
            frequency_tolerance <= 8'd18;
            lock_window         <= 6'd32;
            lock_active         <= 6'd24;
            lock_balance        <= 7'd32;
            slew_run            <= 5'd16;
            start_code          <= 6'd0;
            start_enable        <= 1'b0;
            slip_window         <= 16'd256;
            clear_errors        <= 1'b0;
        end else begin
            clear_errors <= 1'b0;
            if (write) begin
                case (paddr)
                    CONTROL: begin
                        run            <= pwdata[0];
                        falling_enable <= pwdata[1];
                        skip_check     <= pwdata[2];
                        prbs31         <= pwdata[3];
                        prbs_enable    <= pwdata[4];
                    end
                    GAINS: begin
                        kp_acquire <= pwdata[8:0];
                        kp_track   <= pwdata[24:16];
                    end
                    INTEGRAL: begin
                        ki             <= pwdata[7:0];
                        integral_limit <= pwdata[31:16];
                    end
                    MASK:              mask              <= pwdata[15:0];
                    EDGE_TRIM:         edge_trim         <= pwdata[5:0];
                    SIGNAL_TIMEOUT:    signal_timeout    <= pwdata[23:0];
                    FREQUENCY_TIMEOUT: frequency_timeout <= pwdata[23:0];
                    LOCK_TIMEOUT:      lock_timeout      <= pwdata[23:0];
                    FREQUENCY_WINDOW:  frequency_window  <= pwdata[23:0];
                    FREQUENCY_TARGET: begin
                        frequency_target    <= pwdata[23:0];
                        frequency_tolerance <= pwdata[31:24];
                    end
                    LOCK_WINDOW: begin
                        lock_window  <= pwdata[5:0];
                        lock_active  <= pwdata[13:8];
                        lock_balance <= pwdata[22:16];
                        slew_run     <= pwdata[28:24];
                    end
                    START_CODE: begin
                        start_code   <= pwdata[5:0];
                        start_enable <= pwdata[8];
                    end
                    SLIP_WINDOW:       slip_window <= pwdata[15:0];
                    ERROR_COUNT:       clear_errors <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

    // hold each event until it is written with a 1
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            sticky <= '0;
        end else begin
            if (write && paddr == STATUS)
                sticky <= sticky & ~pwdata[16:8];
            if (signal_timed_out)    sticky[0] <= 1'b1;
            if (frequency_timed_out) sticky[1] <= 1'b1;
            if (frequency_failed)    sticky[2] <= 1'b1;
            if (lock_timed_out)      sticky[3] <= 1'b1;
            if (signal_lost)         sticky[4] <= 1'b1;
            if (at_limit)            sticky[5] <= 1'b1;
            if (word_slip)           sticky[6] <= 1'b1;
            if (frequency_passed)    sticky[7] <= 1'b1;
            if (lock_lost)           sticky[8] <= 1'b1;
        end
    end

endmodule
