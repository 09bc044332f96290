// ============================================================================
// miyrin_ctrl.sv
// Miyrin converter sequencer, lap counters and decoder
// ============================================================================

`timescale 1ns / 1ps

module miyrin_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [16:0] phase,
    output logic        sample,
    output logic        run,
    output logic        track,
    output logic        ring_on,
    output logic [8:0]  code,
    output logic        valid,
    output logic        overflow,
    output logic [4:0]  lap_a,
    output logic [4:0]  lap_b
);

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------

    localparam int FRAME_EDGES = 20;
    localparam int RESET_EDGE  = 12;

    localparam int TAP_A_RISE  = 2;
    localparam int TAP_A_FALL  = 19;
    localparam int TAP_B_RISE  = 10;
    localparam int LAP_STATES  = 34;
    localparam int GUARD       = 4;

    // ------------------------------------------------------------------------
    // Frame counter and sequencer
    // ------------------------------------------------------------------------

    // next_edge holds the number of the coming rising edge, so each action
    // below is taken at the edge of that number. Reset loads the edge after
    // edge 11, which puts edge 0 on the ninth rising edge after reset ends.
    logic [4:0] next_edge;
    logic       armed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            next_edge <= 5'(RESET_EDGE);
        else if (next_edge == 5'(FRAME_EDGES - 1))
            next_edge <= '0;
        else
            next_edge <= next_edge + 5'd1;
    end

    // The sequencer's flops change only at edges 0 and 5 to 10, so their
    // clock is gated by the kit's integrated clock gate and runs at those
    // seven edges of every frame, in place of twenty.
    logic load_sequence;
    logic sequence_clk;

    assign load_sequence = (next_edge == 5'd0) || (next_edge >= 5'd5 && next_edge <= 5'd10);

    sky130_fd_sc_hd__dlclkp_1 sequence_clock_gate (
        .CLK  (clk),
        .GATE (load_sequence),
        .GCLK (sequence_clk)
    );

    // armed marks an enabled frame from edge 6 to edge 10 and releases the
    // lap counters over that span.
    // ring_on powers the phase latches from edge 5 of an enabled frame to
    // edge 5 of the first frame with enable low, and the core powers the
    // ring only while the latches track, from edge 5 to the freeze. The
    // latches track from then on, so the phase lines have settled on the
    // stopped ring before armed releases the counters, and they hold from the
    // capture on, so no latch follows a ring node that is losing its supply.
    always_ff @(posedge sequence_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample  <= 1'b0;
            armed   <= 1'b0;
            run     <= 1'b0;
            track   <= 1'b0;
            ring_on <= 1'b0;
            valid   <= 1'b0;
        end else begin
            case (next_edge)
                5'd0:  sample <= enable;
                5'd5: begin
                    ring_on <= sample;
                    track   <= sample;
                end
                5'd6: begin
                    sample <= 1'b0;
                    armed  <= sample;
                end
                5'd7:  run <= armed;
                5'd8:  track <= 1'b0;
                5'd9: begin
                    run   <= 1'b0;
                    valid <= armed;
                end
                5'd10: begin
                    valid <= 1'b0;
                    armed <= 1'b0;
                end
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Lap counters
    // ------------------------------------------------------------------------

    // Both counters are clocked by the ring taps through the phase latches
    // and are held clear by armed, so they can count only inside a frame.
    always_ff @(posedge phase[1] or negedge armed) begin
        if (!armed)
            lap_a <= '0;
        else if (!lap_a[4])
            lap_a <= lap_a + 5'd1;
    end

    always_ff @(posedge phase[9] or negedge armed) begin
        if (!armed)
            lap_b <= '0;
        else if (!lap_b[4])
            lap_b <= lap_b + 5'd1;
    end

    // ------------------------------------------------------------------------
    // Phase decoder
    // ------------------------------------------------------------------------

    // The decoder sees the phase and the counters only through latches that
    // are open from the freeze (edge 8) to valid (edge 9), so its adders stay
    // still while the ring runs, when the phase lines are clamped low at
    // edge 10 and when the counters clear. The latches close after the code
    // register has loaded, on the value that it loaded.
    logic        decode_open;
    logic [16:0] latched;
    logic [4:0]  count_a;
    logic [4:0]  count_b;

    assign decode_open = armed && !track && !valid;

    always_latch begin
        if (decode_open) begin
            latched = phase;
            count_a = lap_a;
            count_b = lap_b;
        end
    end

    function automatic int circular_distance(input int from, input int to);
        int difference;
        difference = (from > to) ? from - to : to - from;
        return (difference > LAP_STATES / 2) ? LAP_STATES - difference : difference;
    endfunction

    logic [16:0] pair;
    logic [16:0] bubble_centre;
    logic [4:0]  pair_count;
    logic [4:0]  node;
    logic        bubble;
    logic [5:0]  state;

    always_comb begin
        for (int k = 0; k < 17; k++)
            pair[k] = latched[k] ~^ latched[(k + 16) % 17];

        for (int k = 0; k < 17; k++)
            bubble_centre[k] = pair[(k + 16) % 17] & pair[k] & pair[(k + 1) % 17];

        pair_count = '0;
        for (int k = 0; k < 17; k++)
            pair_count = pair_count + 5'(pair[k]);

        bubble = (pair_count == 5'd3) && (bubble_centre != '0);

        node = '0;
        if (bubble) begin
            for (int k = 16; k >= 0; k--)
                if (bubble_centre[k]) node = 5'(k);
        end else begin
            for (int k = 16; k >= 0; k--)
                if (pair[k]) node = 5'(k);
        end

    end

    // The centre pair of a bubble carries the opposite polarity to the two
    // pairs around it, so its polarity is inverted to land between them
    // instead of half a lap away.
    assign state = ((latched[node] != node[0]) ^ bubble) ? 6'(node) : 6'(node) + 6'd17;

    // ------------------------------------------------------------------------
    // Lap count and code
    // ------------------------------------------------------------------------

    logic        use_b;
    logic [4:0]  chosen_laps;
    logic [5:0]  rise_state;
    logic [4:0]  laps;
    logic        corrupt;
    logic [9:0]  full_code;
    logic        saturate;
    logic [8:0]  code_next;
    logic        overflow_next;

    always_comb begin
        use_b = (circular_distance(int'(state), TAP_A_RISE) < GUARD)
             || (circular_distance(int'(state), TAP_A_FALL) < GUARD);

        chosen_laps = use_b ? count_b : count_a;
        rise_state  = use_b ? 6'(TAP_B_RISE) : 6'(TAP_A_RISE);

        corrupt = 1'b0;
        if (state >= rise_state) begin
            if (chosen_laps == '0) begin
                laps    = '0;
                corrupt = 1'b1;
            end else begin
                laps = chosen_laps - 5'd1;
            end
        end else begin
            laps = chosen_laps;
        end

        full_code = 10'(laps) * 10'(LAP_STATES) + 10'(state);
    end

    // Only the trusted counter can saturate the code. The other one may have
    // taken a runt edge from a latch that closed on its tap.
    assign saturate      = chosen_laps[4] || (full_code > 10'd511);
    assign code_next     = saturate ? 9'd511 : full_code[8:0];
    assign overflow_next = saturate || corrupt;

    // ------------------------------------------------------------------------
    // Code register
    // ------------------------------------------------------------------------

    // The code register changes once a frame, so its clock is gated by the
    // kit's integrated clock gate and runs at edge 9 of enabled frames only.
    logic load_code;
    logic code_clk;

    assign load_code = armed && (next_edge == 5'd9);

    sky130_fd_sc_hd__dlclkp_1 code_clock_gate (
        .CLK  (clk),
        .GATE (load_code),
        .GCLK (code_clk)
    );

    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            overflow <= 1'b0;
        end else begin
            code     <= code_next;
            overflow <= overflow_next;
        end
    end

endmodule
