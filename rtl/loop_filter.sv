// Second-order loop filter

module loop_filter (
    input  logic               ck250,
    input  logic               rst_n,
    input  logic signed [1:0]  vote,
    input  logic               hold,
    input  logic               clear,
    input  logic               walk,
    input  logic               track,
    input  logic [1:0]         gear,
    input  logic [5:0]         start_code,
    input  logic [8:0]         kp_acquire,
    input  logic [8:0]         kp_track,
    input  logic [7:0]         ki,
    input  logic [15:0]        integral_limit,
    output logic [5:0]         code,
    output logic signed [17:0] integral,
    output logic               at_limit,
    output logic               at_start,
    output logic               last_gear
);

    // phase and integral carry 16 fraction bits of a code
    localparam logic signed [18:0] ONE_CODE = 19'sd65536;
    localparam logic [15:0] HALF_CODE = 16'h8000;

    logic [21:0]        phase;
    logic [16:0]        gain, gain_copy, room_positive, room_negative, proportional, held_proportional;
    logic [17:0]        reach_positive, reach_negative;
    logic [8:0]         geared, quartered;
    logic signed [18:0] held_step, wide_integral, wide_proportional;
    logic signed [18:0] step_up, step_down, step_level;
    logic signed [18:0] push_up, push_down, push_level;
    logic signed [18:0] ki_copy, limit_copy, ki_step, ceiling, floor;
    logic signed [18:0] up_ceiling, up_floor, down_ceiling, down_floor;
    logic signed [18:0] step, pushed;
    logic               negative, saturated, fits, reached;
    logic [5:0]         distance;

    assign code     = phase[21:16];
    assign reached = code == start_code;

    // quarter the acquisition gain once for each gear
    assign geared    = kp_acquire >> {gear, 1'b0};
    assign quartered = geared >> 2;
    assign last_gear = (quartered <= kp_track) || (&gear);
    assign gain      = {track ? kp_track : geared, 8'b0};

    // take the gain and the integral's bounds into ck250 once
    // These follow a register write or a gear change one or two ck250 cycles later, which keeps
    // the ck125 settings and their adds off the filter's single-cycle paths.
    always_ff @(posedge ck250) begin
        gain_copy    <= gain;
        ki_copy      <= $signed({11'b0, ki});
        limit_copy   <= $signed({3'b0, integral_limit});
        ki_step      <= ki_copy;
        ceiling      <= limit_copy;
        floor        <= -limit_copy;
        up_ceiling   <= limit_copy - ki_copy;
        up_floor     <= -limit_copy - ki_copy;
        down_ceiling <= limit_copy + ki_copy;
        down_floor   <= -limit_copy + ki_copy;
    end

    assign wide_integral     = {integral[17], integral};
    assign wide_proportional = $signed({2'b0, held_proportional});

    // report the limit and the start code to ck125 from registers
    // Both reach the sequencer a ck250 cycle late, which keeps the integral's path short and
    // gives the ck125 registers a hold margin against ck125's later edge.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            at_limit <= 1'b0;
            at_start <= 1'b0;
        end else begin
            at_limit <= (wide_integral >= ceiling) || (wide_integral <= floor);
            at_start <= reached;
        end
    end

    // keep the proportional term within the room the integral leaves in one code
    // Both signs are formed at once, so that the choice waits on one add.
    assign negative       = integral[17];
    assign saturated      = negative ? (!integral[16] || integral[15:0] == 16'd0) : integral[16];
    assign room_positive  = 17'd65536 - integral[16:0];
    assign room_negative  = 17'd65536 + integral[16:0];
    assign reach_positive = {1'b0, gain_copy} + {1'b0, integral[16:0]};
    assign reach_negative = {1'b0, gain_copy} - integral;
    assign fits           = negative ? (reach_negative[17:16] == 2'b00) : (reach_positive[17:16] == 2'b00);
    assign proportional   = saturated ? 17'd0 : fits ? gain_copy : negative ? room_negative : room_positive;

    // form the three steps a vote can choose, each held within one code
    // The proportional term is registered from the integral one update earlier, and the step
    // reaches the phase one update later. The integral stays within 65535/65536 of a code, so
    // the step without a proportional term needs no clamp.
    function automatic logic signed [18:0] within_code(input logic signed [18:0] value);
        if (value > ONE_CODE)
            return ONE_CODE;
        else if (value < -ONE_CODE)
            return -ONE_CODE;
        return value;
    endfunction

    assign step_up    = within_code(wide_integral + wide_proportional);
    assign step_down  = within_code(wide_integral - wide_proportional);
    assign step_level = wide_integral;

    // move the integral by Ki a vote within its limit, compared ahead of the add
    assign push_up    = (wide_integral > up_ceiling) ? ceiling
                      : (wide_integral < up_floor) ? floor : wide_integral + ki_step;
    assign push_down  = (wide_integral > down_ceiling) ? ceiling
                      : (wide_integral < down_floor) ? floor : wide_integral - ki_step;
    assign push_level = (wide_integral > ceiling) ? ceiling
                      : (wide_integral < floor) ? floor : wide_integral;

    // select by the vote
    always_comb begin
        if (vote > 0) begin
            step   = step_up;
            pushed = push_up;
        end else if (vote < 0) begin
            step   = step_down;
            pushed = push_down;
        end else begin
            step   = step_level;
            pushed = push_level;
        end
    end

    // walk the shorter way round, forward on a tie
    assign distance = start_code - code;

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            phase             <= {6'd0, HALF_CODE};
            integral          <= '0;
            held_proportional <= '0;
            held_step         <= '0;
        end else if (clear) begin
            integral          <= '0;
            held_proportional <= proportional;
            held_step         <= '0;
        end else if (hold) begin
            // keep the integral, so that a restart tracks the frequency it had learned
            held_proportional <= proportional;
            held_step         <= '0;
        end else if (walk) begin
            // ignore votes and keep the integral while the code walks one step an update
            held_proportional <= proportional;
            held_step         <= '0;
            if (reached)
                phase <= {code, HALF_CODE};
            else if (distance <= 6'd32)
                phase <= {code + 6'd1, HALF_CODE};
            else
                phase <= {code - 6'd1, HALF_CODE};
        end else begin
            phase             <= phase + {{3{held_step[18]}}, held_step};
            integral          <= pushed[17:0];
            held_proportional <= proportional;
            held_step         <= step;
        end
    end

endmodule
