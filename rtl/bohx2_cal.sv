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
    output logic       done
);

    localparam logic [7:0] GAIN_MID = 8'd128;
    localparam logic [6:0] PHASE_MID = 7'd64;
    localparam int SETTLE_CYCLES = 6;
    localparam int LAST_STEP = 13;

    typedef enum logic [1:0] {
        START,
        SETTLE,
        SEARCH,
        HOLD
    } state_t;

    // Gain moves alone for the first two steps so that a large gain error
    // cannot push the first phase decision the wrong way. Its steps shrink
    // slowly in the middle because a large phase error can still flip the
    // early gain decisions when the detector axes are rotated.
    function automatic logic [6:0] gain_step(input logic [3:0] index);
        case (index)
            4'd0: gain_step = 7'd64;
            4'd1: gain_step = 7'd40;
            4'd2, 4'd3: gain_step = 7'd24;
            4'd4: gain_step = 7'd20;
            4'd5: gain_step = 7'd16;
            4'd6: gain_step = 7'd12;
            4'd7: gain_step = 7'd8;
            4'd8: gain_step = 7'd6;
            4'd9: gain_step = 7'd4;
            4'd10: gain_step = 7'd3;
            4'd11: gain_step = 7'd2;
            default: gain_step = 7'd1;
        endcase
    endfunction

    function automatic logic [6:0] phase_step(input logic [3:0] index);
        case (index)
            4'd0, 4'd1: phase_step = 7'd0;
            4'd2: phase_step = 7'd24;
            4'd3: phase_step = 7'd16;
            4'd4: phase_step = 7'd10;
            4'd5: phase_step = 7'd8;
            4'd6: phase_step = 7'd5;
            4'd7: phase_step = 7'd4;
            4'd8: phase_step = 7'd3;
            4'd9: phase_step = 7'd2;
            default: phase_step = 7'd1;
        endcase
    endfunction

    // Move a code by a signed step and clamp it to [0, top].
    function automatic logic [7:0] move(input logic [7:0] code, input logic [6:0] step,
                                        input logic down, input logic [7:0] top);
        logic signed [9:0] next;
        next = down ? $signed({2'b00, code}) - $signed({3'b000, step})
                    : $signed({2'b00, code}) + $signed({3'b000, step});
        if (next < 0)
            move = 8'd0;
        else if (next > $signed({2'b00, top}))
            move = top;
        else
            move = next[7:0];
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

    // Search state. The codes are kept offset by mid scale so that every flop
    // clears to zero, because d_cosim starts Verilator at zero with no clear edge.
    state_t state;
    logic [7:0] gain_offset;
    logic [6:0] phase_offset;
    logic [2:0] settle_count;
    logic [3:0] step_index;
    logic decide;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= START;
            settle_count <= 3'd0;
            step_index <= 4'd0;
            decide <= 1'b0;
            gain_offset <= 8'd0;
            phase_offset <= 7'd0;
            det_en <= 1'b0;
            az <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                // The preamps auto-zero from the detector's enable until
                // the search starts, and the baseband then gets one cycle
                // to settle before the first decision that counts.
                START: begin
                    det_en <= 1'b1;
                    az <= 1'b1;
                    settle_count <= 3'd0;
                    state <= SETTLE;
                end

                SETTLE: begin
                    settle_count <= settle_count + 3'd1;
                    if (settle_count == 3'(SETTLE_CYCLES - 2)) begin
                        az <= 1'b0;
                        decide <= 1'b0;
                        step_index <= 4'd0;
                        state <= SEARCH;
                    end
                end

                // One cycle lets the baseband settle while the comparators
                // fire, the next reads their decisions and moves the code.
                SEARCH: begin
                    decide <= ~decide;
                    if (decide) begin
                        gain_offset <= move(gain, gain_step(step_index), cmp_i, 8'd255) ^ GAIN_MID;
                        phase_offset <= 7'(move({1'b0, phase}, phase_step(step_index), cmp_q, 8'd127))
                                        ^ PHASE_MID;
                        if (step_index == 4'(LAST_STEP)) begin
                            det_en <= 1'b0;
                            done <= 1'b1;
                            state <= HOLD;
                        end else begin
                            step_index <= step_index + 4'd1;
                        end
                    end
                end

                default: begin
                    det_en <= 1'b0;
                    az <= 1'b0;
                    done <= 1'b1;
                end
            endcase
        end
    end

    assign gain = gain_offset ^ GAIN_MID;
    assign phase = phase_offset ^ PHASE_MID;

endmodule
