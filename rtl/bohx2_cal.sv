// bohx2 power-up trim search

module bohx2_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       por_n,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic [7:0] gain,
    output logic [6:0] phase,
    output logic       det_en,
    output logic       az,
    output logic       azl,
    output logic       done
);

    // Schedule, in edges after the synchroniser releases the clear. The wait for the bias and the LO is three
    // cycles, not the four that the cycle budget allows, so that DONE rises on the 35th edge after EN. The
    // preamps auto-zero with parked inputs over its first two, so that their storage starts the learning tests
    // near VREF rather than wherever the second stage left it; AZ falls a cycle before AZL first rises.
    localparam logic [5:0] WAIT_AZ_END = 6'd2;
    localparam logic [5:0] LEARN_START = 6'd3;
    localparam logic [5:0] LEARN_END = 6'd11;
    localparam logic [5:0] AZ_END = 6'd13;
    localparam logic [5:0] COARSE_START = 6'd14;
    localparam logic [5:0] COARSE_END = 6'd20;
    localparam logic [5:0] FINE_START = 6'd21;
    localparam logic [5:0] LAST_STEP = 6'd31;
    localparam logic [5:0] HOLD = 6'd32;

    // Learning step of 16 codes, about 6 % of the 2f at 0.38 %/code. While the duty servo settles (a duty
    // error of up to 2.3 % over 210 to 610 ns) the offset is estimated to drift by 0.3 % of the 2f in the
    // 37.5 ns between the store and the read, so a gradient 22.5 deg off a test's boundary still reads a
    // change eight times that drift.
    function automatic logic signed [5:0] test_gain(input logic [3:0] angle);
        case (angle)
            4'd0: test_gain = 6'sd16;
            4'd1, 4'd15: test_gain = 6'sd15;
            4'd2, 4'd14: test_gain = 6'sd11;
            4'd3, 4'd13: test_gain = 6'sd6;
            4'd4, 4'd12: test_gain = 6'sd0;
            4'd5, 4'd11: test_gain = -6'sd6;
            4'd6, 4'd10: test_gain = -6'sd11;
            4'd7, 4'd9: test_gain = -6'sd15;
            default: test_gain = -6'sd16;
        endcase
    endfunction

    function automatic logic signed [5:0] test_phase(input logic [3:0] angle);
        test_phase = test_gain(angle - 4'd4);
    endfunction

    // Quadrant of an axis's code gradient from the tests at 0 and 90 deg
    function automatic logic [1:0] quadrant(input logic gain_up, input logic phase_up);
        case ({gain_up, phase_up})
            2'b11: quadrant = 2'd0;
            2'b01: quadrant = 2'd1;
            2'b00: quadrant = 2'd2;
            default: quadrant = 2'd3;
        endcase
    endfunction

    // The third test splits Q's quadrant too when Q lies in I's quadrant or the opposite one
    function automatic logic q_placed(input logic [1:0] test_i, input logic [1:0] test_q);
        logic [1:0] quadrant_i;
        logic [1:0] quadrant_q;
        quadrant_i = quadrant(test_i[0], test_i[1]);
        quadrant_q = quadrant(test_q[0], test_q[1]);
        q_placed = quadrant_q == quadrant_i || quadrant_q == quadrant_i + 2'd2;
    endfunction

    // Octant of the Q gradient once the third test has placed it
    function automatic logic [2:0] q_octant(input logic [1:0] test_i, input logic [2:0] test_q);
        logic [1:0] quadrant_q;
        quadrant_q = quadrant(test_q[0], test_q[1]);
        if (quadrant_q == quadrant(test_i[0], test_i[1]))
            q_octant = {quadrant_q, test_q[2]};
        else
            q_octant = {quadrant_q, ~test_q[2]};
    endfunction

    // Test direction in 22.5 deg units: the third test splits I's quadrant, the fourth splits Q's, or,
    // when the third already placed Q, I's octant
    function automatic logic [3:0] test_angle(input logic [1:0] test_index, input logic [2:0] test_i,
                                              input logic [1:0] test_q);
        case (test_index)
            2'd0: test_angle = 4'd0;
            2'd1: test_angle = 4'd4;
            2'd2: test_angle = 4'd6 + {quadrant(test_i[0], test_i[1]), 2'b00};
            default: begin
                if (q_placed(test_i[1:0], test_q))
                    test_angle = 4'd5 + {quadrant(test_i[0], test_i[1]), test_i[2], 1'b0};
                else
                    test_angle = 4'd6 + {quadrant(test_q[0], test_q[1]), 2'b00};
            end
        endcase
    endfunction

    // Centre of each learned gradient in 11.25 deg units
    function automatic logic [9:0] centres(input logic [3:0] test_i, input logic [3:0] test_q);
        logic [2:0] octant_i;
        logic [2:0] octant_q;
        logic [4:0] centre_i;
        logic [4:0] centre_q;
        octant_i = {quadrant(test_i[0], test_i[1]), test_i[2]};
        if (!q_placed(test_i[1:0], test_q[1:0])) begin
            centre_i = {octant_i, 2'b10};
            centre_q = {quadrant(test_q[0], test_q[1]), test_q[3], 2'b10};
        end else begin
            octant_q = q_octant(test_i[1:0], test_q[2:0]);
            centre_i = {octant_i, 2'b10} + (test_i[3] ? 5'd1 : -5'd1);
            if (octant_q == octant_i)
                centre_q = {octant_q, 2'b10} + (test_q[3] ? 5'd1 : -5'd1);
            else if (octant_q == octant_i + 3'd4)
                centre_q = {octant_q, 2'b10} + (test_q[3] ? -5'd1 : 5'd1);
            else
                centre_q = {octant_q, 2'b10};
        end
        centres = {centre_i, centre_q};
    endfunction

    // cos in 1/128 of an angle in 11.25 deg units
    function automatic logic signed [8:0] cosine(input logic [4:0] angle);
        logic [4:0] folded;
        logic negative;
        logic [7:0] magnitude;
        case (angle[4:3])
            2'd0: begin folded = angle; negative = 1'b0; end
            2'd1: begin folded = 5'd16 - angle; negative = 1'b1; end
            2'd2: begin folded = angle - 5'd16; negative = 1'b1; end
            default: begin folded = 5'd0 - angle; negative = 1'b0; end
        endcase
        case (folded)
            5'd0: magnitude = 8'd128;
            5'd1: magnitude = 8'd126;
            5'd2: magnitude = 8'd118;
            5'd3: magnitude = 8'd106;
            5'd4: magnitude = 8'd91;
            5'd5: magnitude = 8'd71;
            5'd6: magnitude = 8'd49;
            5'd7: magnitude = 8'd25;
            default: magnitude = 8'd0;
        endcase
        cosine = negative ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});
    endfunction

    function automatic logic signed [8:0] sine(input logic [4:0] angle);
        sine = cosine(angle - 5'd8);
    endfunction

    // Gain slope over phase slope of a gradient in 1/64, held within +/-0.5. A learned gradient can be 22.5 deg
    // off, so a larger ratio would turn a blocked move into a large one along the edge that its axis barely reads.
    function automatic logic signed [7:0] cotangent(input logic [3:0] angle);
        case (angle)
            4'd0, 4'd8: cotangent = 8'sd0;
            4'd1, 4'd2, 4'd3, 4'd4, 4'd5: cotangent = 8'sd32;
            4'd6: cotangent = 8'sd27;
            4'd7: cotangent = 8'sd13;
            4'd9: cotangent = -8'sd13;
            4'd10: cotangent = -8'sd27;
            default: cotangent = -8'sd32;
        endcase
    endfunction

    function automatic logic signed [7:0] tangent(input logic [3:0] angle);
        tangent = cotangent(4'd8 - angle);
    endfunction

    // Step sizes in 1/16 code. With the learned gradients square their sum, 205.6 codes, is 1.44 times the
    // largest coefficient of a range corner (143 codes). The length factor scales the list for gradients
    // that stand closer, whose coefficients grow by the same factor (374 codes at the 22.5 deg cap).
    function automatic logic [10:0] step_size(input logic [3:0] index);
        case (index)
            4'd0: step_size = 11'd1152;
            4'd1: step_size = 11'd768;
            4'd2: step_size = 11'd512;
            4'd3: step_size = 11'd320;
            4'd4: step_size = 11'd208;
            4'd5: step_size = 11'd128;
            4'd6: step_size = 11'd80;
            4'd7: step_size = 11'd48;
            4'd8: step_size = 11'd32;
            4'd9: step_size = 11'd21;
            4'd10: step_size = 11'd13;
            default: step_size = 11'd8;
        endcase
    endfunction

    // Length factor in 1/64, 1/|sin| of the angle between the gradients, capped at 22.5 deg
    function automatic logic [7:0] length(input logic [3:0] separation);
        logic [4:0] folded;
        folded = {1'b0, separation};
        if (folded > 5'd8)
            folded = 5'd16 - folded;
        case (folded)
            5'd3: length = 8'd115;
            5'd4: length = 8'd91;
            5'd5: length = 8'd77;
            5'd6: length = 8'd69;
            5'd7: length = 8'd65;
            5'd8: length = 8'd64;
            default: length = 8'd167;
        endcase
    endfunction

    // Round a signed value divided by 2^shift, halves away from zero
    function automatic logic signed [11:0] round_shift(input logic signed [27:0] value, input int shift);
        logic [27:0] magnitude;
        magnitude = value < 0 ? 28'(-value) : 28'(value);
        magnitude = (magnitude + (28'd1 << (shift - 1))) >> shift;
        round_shift = value < 0 ? -$signed(12'(magnitude)) : $signed(12'(magnitude));
    endfunction

    // Keep a move inside the range by sliding it along the edge it would cross, by as much as gives its
    // own axis the same change (at most half the blocked part). Cutting the move short at the edge, or
    // clamping each code on its own, stalls the search near a corner.
    function automatic logic [23:0] project(input logic signed [11:0] gain_now, input logic signed [11:0] phase_now,
                                            input logic signed [11:0] gain_move,
                                            input logic signed [11:0] phase_move,
                                            input logic signed [7:0] gain_ratio,
                                            input logic signed [7:0] phase_ratio);
        logic signed [11:0] gain_step;
        logic signed [11:0] phase_step;
        logic signed [11:0] target;
        logic signed [11:0] over;
        gain_step = gain_move;
        phase_step = phase_move;
        target = gain_now + gain_step;
        over = target > 12'sd255 ? target - 12'sd255 : (target < 12'sd0 ? target : 12'sd0);
        gain_step = gain_step - over;
        phase_step = phase_step + round_shift(28'(over) * 28'(gain_ratio), 6);
        target = phase_now + phase_step;
        over = target > 12'sd127 ? target - 12'sd127 : (target < 12'sd0 ? target : 12'sd0);
        phase_step = phase_step - over;
        gain_step = gain_step + round_shift(28'(over) * 28'(phase_ratio), 6);
        project = {gain_step, phase_step};
    endfunction

    // Synchronise the release of the clear
    logic clear_n;
    logic [1:0] sync;
    logic run_n;

    assign clear_n = en & por_n;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // Search state. Codes are kept as offsets from mid scale so that every flop clears to zero, because
    // d_cosim starts Verilator at zero with no clear edge.
    logic [5:0] count;
    logic [3:0] test_i;
    logic [3:0] test_q;
    logic signed [7:0] gain_offset;
    logic signed [6:0] phase_offset;

    assign gain = gain_offset ^ 8'h80;
    assign phase = phase_offset ^ 7'h40;

    // Learned directions
    logic [4:0] centre_i;
    logic [4:0] centre_q;
    logic [4:0] gradient_i;
    logic [4:0] gradient_q;
    logic [4:0] separation;
    logic [4:0] direction_i;
    logic [4:0] direction_q;
    logic [3:0] next_test;

    assign {centre_i, centre_q} = centres(test_i, test_q);
    assign next_test = test_angle(2'((count - LEARN_START - 6'd1) >> 1), test_i[2:0], test_q[1:0]);

    // Gradients that read parallel or opposite are split by one unit each, in the sense that holds when the
    // Q axis lags I and the phase trim lags the gain trim, as at every measured corner. The tests alone
    // cannot tell their order there.
    always_comb begin
        gradient_i = centre_i;
        gradient_q = centre_q;
        if (centre_q == centre_i) begin
            gradient_i = centre_i - 5'd1;
            gradient_q = centre_q + 5'd1;
        end else if (centre_q == centre_i + 5'd16) begin
            gradient_i = centre_i + 5'd1;
            gradient_q = centre_q - 5'd1;
        end
        separation = gradient_q - gradient_i;
        if (!separation[4]) begin
            direction_i = gradient_q - 5'd8;
            direction_q = gradient_i + 5'd8;
        end else begin
            direction_i = gradient_q + 5'd8;
            direction_q = gradient_i - 5'd8;
        end
    end

    // Moves of this step
    logic [3:0] step_index;
    logic [18:0] scale;
    logic signed [11:0] gain_now;
    logic signed [11:0] phase_now;
    logic signed [11:0] raw_i_gain;
    logic signed [11:0] raw_i_phase;
    logic signed [11:0] raw_q_gain;
    logic signed [11:0] raw_q_phase;
    logic signed [11:0] move_i_gain;
    logic signed [11:0] move_i_phase;
    logic signed [11:0] move_q_gain;
    logic signed [11:0] move_q_phase;
    logic signed [11:0] gain_next;
    logic signed [11:0] phase_next;

    always_comb begin
        if (count < FINE_START)
            step_index = 4'(count - COARSE_START);
        else
            step_index = 4'd6 + 4'((count - FINE_START) >> 1);
        scale = 19'(step_size(step_index)) * 19'(length(separation[3:0]));
        gain_now = 12'(gain);
        phase_now = 12'(phase);

        // Step each axis toward zero along its own direction
        raw_i_gain = round_shift($signed(28'(scale)) * 28'(cosine(direction_i)), 17);
        raw_i_phase = round_shift($signed(28'(scale)) * 28'(sine(direction_i)), 17);
        raw_q_gain = round_shift($signed(28'(scale)) * 28'(cosine(direction_q)), 17);
        raw_q_phase = round_shift($signed(28'(scale)) * 28'(sine(direction_q)), 17);
        if (cmp_i) begin
            raw_i_gain = -raw_i_gain;
            raw_i_phase = -raw_i_phase;
        end
        if (cmp_q) begin
            raw_q_gain = -raw_q_gain;
            raw_q_phase = -raw_q_phase;
        end
        {move_i_gain, move_i_phase} = project(gain_now, phase_now, raw_i_gain, raw_i_phase,
                                              cotangent(gradient_i[3:0]), tangent(gradient_i[3:0]));
        {move_q_gain, move_q_phase} = project(gain_now, phase_now, raw_q_gain, raw_q_phase,
                                              cotangent(gradient_q[3:0]), tangent(gradient_q[3:0]));

        // Clamp the sum to the range
        gain_next = gain_now + move_i_gain + move_q_gain;
        phase_next = phase_now + move_i_phase + move_q_phase;
        if (gain_next < 12'sd0)
            gain_next = 12'sd0;
        else if (gain_next > 12'sd255)
            gain_next = 12'sd255;
        if (phase_next < 12'sd0)
            phase_next = 12'sd0;
        else if (phase_next > 12'sd127)
            phase_next = 12'sd127;
    end

    // DET_EN rises on the first edge after the clear is released, ahead of the synchroniser, so that the
    // limiters, mixers and preamps start while the bias settles. Its clear is not synchronised, and a
    // release close to that edge only delays it by a cycle.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            det_en <= 1'b0;
        else
            det_en <= !(done || count == HOLD);
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count <= 6'd0;
            test_i <= 4'd0;
            test_q <= 4'd0;
            gain_offset <= 8'sd0;
            phase_offset <= 7'sd0;
            az <= 1'b0;
            azl <= 1'b0;
            done <= 1'b0;
        end else if (!done) begin
            count <= count + 6'd1;

            // Parked auto-zero over the wait
            if (count < WAIT_AZ_END)
                az <= 1'b1;
            else if (count == WAIT_AZ_END)
                az <= 1'b0;

            // Learning tests: store at A with AZL high, then move to B and read the change
            if (count >= LEARN_START && count < LEARN_END) begin
                if (count[0] == LEARN_START[0]) begin
                    azl <= 1'b1;
                    if (count != LEARN_START) begin
                        test_i[2'((count - LEARN_START) >> 1) - 2'd1] <= cmp_i;
                        test_q[2'((count - LEARN_START) >> 1) - 2'd1] <= cmp_q;
                    end
                end else begin
                    azl <= 1'b0;
                    gain_offset <= gain_offset + 8'(test_gain(next_test));
                    phase_offset <= phase_offset + 7'(test_phase(next_test));
                end
            end

            // Offset auto-zero with parked inputs, back at mid code
            if (count == LEARN_END) begin
                test_i[3] <= cmp_i;
                test_q[3] <= cmp_q;
                az <= 1'b1;
                gain_offset <= 8'sd0;
                phase_offset <= 7'sd0;
            end
            if (count == AZ_END)
                az <= 1'b0;

            // Coarse steps read every cycle, fine steps every other
            if ((count >= COARSE_START && count < COARSE_END)
                    || (count >= FINE_START && count <= LAST_STEP && count[0] == FINE_START[0])) begin
                gain_offset <= 8'(gain_next) ^ 8'h80;
                phase_offset <= 7'(phase_next) ^ 7'h40;
            end

            if (count == HOLD)
                done <= 1'b1;
        end
    end

endmodule
