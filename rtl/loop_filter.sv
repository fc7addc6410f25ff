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
    logic [16:0]        magnitude, room, gain, proportional, held_proportional;
    logic [8:0]         geared, quartered;
    logic signed [18:0] step, wide_step, held_step;
    logic signed [18:0] wide_integral, pushed, limit;
    logic [5:0]         distance;

    assign code     = phase[21:16];
    assign at_start = code == start_code;

    // quarter the acquisition gain once for each gear
    assign geared    = kp_acquire >> {gear, 1'b0};
    assign quartered = geared >> 2;
    assign last_gear = (quartered <= kp_track) || (&gear);

    // keep the proportional term within the room the integral leaves in one code
    assign magnitude     = integral[17] ? 17'(-integral) : integral[16:0];
    assign room          = (magnitude >= 17'd65536) ? 17'd0 : 17'd65536 - magnitude;
    assign gain          = {track ? kp_track : geared, 8'b0};
    assign proportional  = (gain < room) ? gain : room;
    assign at_limit      = magnitude >= {1'b0, integral_limit};
    assign wide_integral = {integral[17], integral};

    // form the step and hold it within one code
    // The proportional term is registered from the integral one update earlier, and the step
    // reaches the phase one update later, so that each ck250 cycle holds one add and its clamp.
    always_comb begin
        if (vote > 0)
            wide_step = wide_integral + $signed({2'b0, held_proportional});
        else if (vote < 0)
            wide_step = wide_integral - $signed({2'b0, held_proportional});
        else
            wide_step = wide_integral;
        if (wide_step > ONE_CODE)
            step = ONE_CODE;
        else if (wide_step < -ONE_CODE)
            step = -ONE_CODE;
        else
            step = wide_step;
    end

    // move the integral by Ki a vote within its limit
    always_comb begin
        limit = $signed({3'b0, integral_limit});
        if (vote > 0)
            pushed = wide_integral + $signed({11'b0, ki});
        else if (vote < 0)
            pushed = wide_integral - $signed({11'b0, ki});
        else
            pushed = wide_integral;
        if (pushed > limit)
            pushed = limit;
        else if (pushed < -limit)
            pushed = -limit;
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
            if (at_start)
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
