// ============================================================================
// tb_miyrin_ctrl.sv
// Self-checking controller testbench with behavioural ring
// ============================================================================

`timescale 1ns / 1ps

module tb_miyrin_ctrl;

    localparam realtime PERIOD      = 500.0;
    localparam int      FRAME_EDGES = 20;
    localparam int      RESET_EDGE  = 11;
    localparam int      FULL_CODE   = 511;
    localparam int      MAX_REPORTS = 30;

    localparam logic [16:0] STATIC_NODES = 17'h15555;
    localparam logic [16:0] TAP_LINES    = 17'h00202;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic        rst_n;
    logic        enable = 1'b0;
    logic [16:0] phase;
    logic        sample;
    logic        run;
    logic        track;
    logic        ring_on;
    logic [8:0]  code;
    logic        valid;
    logic        overflow;
    logic [4:0]  lap_a;
    logic [4:0]  lap_b;

    miyrin_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .phase    (phase),
        .sample   (sample),
        .run      (run),
        .track    (track),
        .ring_on  (ring_on),
        .code     (code),
        .valid    (valid),
        .overflow (overflow),
        .lap_a    (lap_a),
        .lap_b    (lap_b)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Ring and phase latch model
    // ------------------------------------------------------------------------

    // Node k toggles on transitions k+1, k+18, k+35 and so on
    function automatic logic [16:0] ring_nodes(input int count);
        logic [16:0] nodes;
        int          toggles;
        for (int k = 0; k < 17; k++) begin
            toggles  = (count + 16 - k) / 17;
            nodes[k] = STATIC_NODES[k] ^ toggles[0];
        end
        return nodes;
    endfunction

    real         transition_time = 1000.0;
    int          transitions     = 0;
    logic [16:0] ring;
    logic [16:0] latched         = STATIC_NODES;
    logic [16:0] frozen;
    logic [16:0] fault_mask      = '0;
    logic [16:0] stuck_high      = '0;
    int          frozen_count    = 0;
    int          tap_lag         = 0;
    logic        taps_open       = 1'b1;

    assign ring  = ring_nodes(transitions);
    // The core clamps the phase lines low while the ring and latches are
    // unpowered
    assign phase = ring_on ? (latched | stuck_high) : '0;

    // Transition times are taken from the start of the run and not summed,
    // so delay rounding never accumulates over a long conversion.
    always @(posedge run) begin : ring_model
        realtime start;
        start       = $realtime;
        transitions = 0;
        while (run) begin
            #(start + (transitions + 1) * transition_time - $realtime);
            if (run)
                transitions = transitions + 1;
        end
        transitions = 0;
    end

    // Tap latches, which close tap_lag transitions after the others
    always @* begin
        if (taps_open) begin
            latched[1] = ring[1];
            latched[9] = ring[9];
        end
    end

    always @(posedge track)
        taps_open = 1'b1;

    // The other latches settle a few ns after they close
    always @(negedge track) begin
        if (tap_lag < 0) begin
            taps_open = 1'b0;
            #(-tap_lag * transition_time);
        end
        frozen       = ring;
        frozen_count = transitions;
        if (tap_lag > 0)
            #(tap_lag * transition_time) taps_open = 1'b0;
        else
            taps_open = 1'b0;
        #3;
        for (int k = 0; k < 17; k++)
            if (!TAP_LINES[k])
                latched[k] = frozen[k] ^ fault_mask[k];
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int passed          = 0;
    int failed          = 0;
    int unknown_outputs = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= MAX_REPORTS)
                $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // Reduction XOR is used because this Icarus release reports a known
    // concatenation as unknown through $isunknown
    task automatic check_known(input string when);
        bit known;
        known = (^{sample, run, track, ring_on, code, valid, overflow, lap_a, lap_b}) !== 1'bx;
        if (!known)
            unknown_outputs++;
        check(known, $sformatf("unknown output %s", when));
    endtask

    task automatic check_reset_state(input string when);
        check_known(when);
        check({sample, run, track, ring_on, valid} == 5'b00000,
              $sformatf("sequencer not in reset state %s", when));
        check(code == '0 && overflow == 1'b0,
              $sformatf("code register not clear %s", when));
        check(lap_a == '0 && lap_b == '0,
              $sformatf("lap counters not clear %s", when));
    endtask

    // ------------------------------------------------------------------------
    // Reference sequencer
    // ------------------------------------------------------------------------

    int          bench_edge      = RESET_EDGE;
    bit          frame_on        = 1'b0;
    bit          last_frame_on   = 1'b0;
    int          frame_count     = 0;
    int          pending_code    = 0;
    bit          pending_overflow = 1'b0;
    int          pending_lap_a   = 0;
    int          pending_lap_b   = 0;
    int          code_tolerance  = 0;
    logic [8:0]  expected_code   = '0;
    logic        expected_overflow = 1'b0;

    // Advance one clock edge, then compare every output with the frame table
    task automatic step();
        bit in_window;

        @(posedge clk);
        bench_edge = (bench_edge + 1) % FRAME_EDGES;
        if (bench_edge == 0) begin
            last_frame_on = frame_on;
            frame_on = enable;
            if (frame_on)
                frame_count++;
        end
        if (frame_on && bench_edge == 9) begin
            expected_code     = 9'(pending_code);
            expected_overflow = pending_overflow;
        end

        #1;
        check_known($sformatf("after edge %0d", bench_edge));

        check(sample == (frame_on && bench_edge <= 5),
              $sformatf("sample is %b after edge %0d", sample, bench_edge));
        check(run == (frame_on && (bench_edge == 7 || bench_edge == 8)),
              $sformatf("run is %b after edge %0d", run, bench_edge));
        check(track == (frame_on && bench_edge >= 5 && bench_edge <= 7),
              $sformatf("track is %b after edge %0d", track, bench_edge));
        check(ring_on == ((bench_edge >= 5) ? frame_on : last_frame_on),
              $sformatf("ring_on is %b after edge %0d", ring_on, bench_edge));
        check(valid == (frame_on && bench_edge == 9),
              $sformatf("valid is %b after edge %0d", valid, bench_edge));

        // A code within the tolerance is taken as the expected one
        if (frame_on && bench_edge == 9 && code_tolerance > 0) begin
            check(int'(code) >= pending_code - code_tolerance
                      && int'(code) <= pending_code + code_tolerance,
                  $sformatf("code %0d, expected %0d within %0d",
                            code, pending_code, code_tolerance));
            expected_code = code;
        end

        check(code == expected_code && overflow == expected_overflow,
              $sformatf("code %0d overflow %b after edge %0d, expected %0d %b",
                        code, overflow, bench_edge, expected_code, expected_overflow));

        in_window = frame_on && bench_edge >= 6 && bench_edge <= 9;
        if (!in_window)
            check(lap_a == '0 && lap_b == '0,
                  $sformatf("lap counters %0d %0d not clear after edge %0d",
                            lap_a, lap_b, bench_edge));
        else if (bench_edge == 9 && stuck_high == '0)
            check(lap_a == 5'(pending_lap_a) && lap_b == 5'(pending_lap_b),
                  $sformatf("lap counters %0d %0d, expected %0d %0d",
                            lap_a, lap_b, pending_lap_a, pending_lap_b));
    endtask

    task automatic step_to(input int target_edge);
        while (bench_edge != target_edge)
            step();
    endtask

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------

    function automatic int tap_count(input int count, input int rise_state);
        int laps;
        laps = (count >= rise_state) ? (count - rise_state) / 34 + 1 : 0;
        return (laps > 16) ? 16 : laps;
    endfunction

    // Set the ring rate so that the latches other than the taps close after
    // exactly `count` transitions, with half a transition of margin
    task automatic set_conversion(input int count, input int expected,
                                  input bit expected_over);
        transition_time  = PERIOD / (count + 0.5 + ((tap_lag < 0) ? tap_lag : 0));
        pending_code     = expected;
        pending_overflow = expected_over;
        pending_lap_a    = tap_count(count + tap_lag, 2);
        pending_lap_b    = tap_count(count + tap_lag, 10);
    endtask

    // One enabled frame from edge 0 to edge 19, enable dropped after
    // drop_edge (or kept high when drop_edge is negative)
    task automatic convert(input int count, input int expected,
                           input bit expected_over, input int drop_edge);
        step_to(FRAME_EDGES - 1);
        set_conversion(count, expected, expected_over);
        enable = 1'b1;
        do begin
            step();
            if (bench_edge == drop_edge)
                enable = 1'b0;
        end while (bench_edge != FRAME_EDGES - 1);
        check(frozen_count == count,
              $sformatf("ring model froze at %0d transitions, expected %0d",
                        frozen_count, count));
    endtask

    task automatic convert_plain(input int count);
        if (count > FULL_CODE)
            convert(count, FULL_CODE, 1'b1, -1);
        else
            convert(count, count, 1'b0, -1);
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    int bubble_counts [18] = '{3, 10, 17, 18, 33, 34, 35, 50, 67, 68, 100, 152,
                            200, 255, 301, 400, 457, 500};

    initial begin : sequence_main
        int node;
        int expected;

        // Power-on reset
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        #10;
        check_reset_state("during power-on reset");
        #90 rst_n = 1'b1;
        #10 check_reset_state("after power-on reset");

        // Idle frames, then the first enabled frame at the ninth edge
        step_to(FRAME_EDGES - 1);
        check(frame_count == 0, "frame started without enable");
        convert_plain(0);
        check(frame_count == 1, "first enabled frame missing");

        // Code sweep over every count and beyond overflow
        for (int count = 0; count <= 545; count++)
            convert_plain(count);
        convert_plain(600);
        convert_plain(1000);

        // Code held through idle frames
        convert_plain(123);
        enable = 1'b0;
        step_to(FRAME_EDGES - 1);
        step_to(FRAME_EDGES - 1);
        check(code == 9'd123, "code not held through idle frames");

        // Enable dropped after every edge of a frame
        for (int edge_number = 0; edge_number < FRAME_EDGES; edge_number++) begin
            convert(40 + 7 * edge_number, 40 + 7 * edge_number, 1'b0, edge_number);
            step();
            check(!frame_on, $sformatf("frame ran with enable dropped at edge %0d",
                                       edge_number));
        end

        // Enable raised after edge 0 waits for the next frame
        for (int edge_number = 1; edge_number < FRAME_EDGES - 1; edge_number++) begin
            step_to(FRAME_EDGES - 1);
            step_to(edge_number);
            enable = 1'b1;
            step_to(FRAME_EDGES - 1);
            check(!frame_on, $sformatf("frame started by enable raised at edge %0d",
                                       edge_number));
            enable = 1'b0;
        end

        // Bubbles on either side of the wavefront
        foreach (bubble_counts[i]) begin
            for (int side = 0; side < 2; side++) begin
                node     = (side == 0) ? (bubble_counts[i] + 15) % 17
                                       : (bubble_counts[i] + 1) % 17;
                expected = (side == 0) ? bubble_counts[i] - 1 : bubble_counts[i] + 1;
                if (TAP_LINES[node])
                    continue;
                fault_mask = 17'(1) << node;
                convert(bubble_counts[i], expected, 1'b0, -1);
            end
        end

        // Other pair counts decode from the first pair
        fault_mask = 17'(1) << 10;
        convert(5, 5, 1'b0, -1);
        fault_mask = (17'(1) << 8) | (17'(1) << 12);
        convert(5, 5, 1'b0, -1);

        // The pair at node 4 comes first and decodes far from the ring
        fault_mask = (17'(1) << 13) | (17'(1) << 4);
        convert(150, 174, 1'b0, -1);
        fault_mask = '0;

        // Tap latches closing a transition early or late, which can put one
        // of them on its own edge. The lap count must stay right, and a
        // bubble at the wavefront may move the code by one.
        code_tolerance = 1;
        for (int lag = -1; lag <= 1; lag += 2) begin
            tap_lag = lag;
            for (int count = 2; count <= 120; count++)
                convert(count, count, 1'b0, -1);
        end
        tap_lag        = 0;
        code_tolerance = 0;

        // Missed tap edge gives a negative lap count
        stuck_high = 17'(1) << 1;
        convert(12, 12, 1'b1, -1);
        stuck_high = '0;
        convert_plain(12);

        // Reset asserted after every edge of a frame
        for (int edge_number = 0; edge_number < FRAME_EDGES; edge_number++) begin
            step_to(FRAME_EDGES - 1);
            set_conversion(250, 250, 1'b0);
            enable = 1'b1;
            step();
            step_to(edge_number);
            #100 rst_n = 1'b0;
            #1 check_reset_state($sformatf("on reset after edge %0d", edge_number));
            expected_code     = '0;
            expected_overflow = 1'b0;
            if (edge_number % 2 == 1) begin
                @(posedge clk);
                #1 check_reset_state("with reset held over an edge");
            end
            #100 rst_n = 1'b1;
            bench_edge    = RESET_EDGE;
            frame_on      = 1'b0;
            last_frame_on = 1'b0;
            step_to(FRAME_EDGES - 1);
            check(frame_on == 1'b0, "frame started before the ninth edge after reset");
            convert_plain(200 + edge_number);
        end

        enable = 1'b0;
        step_to(FRAME_EDGES - 1);

        $display("unknown outputs: %0d", unknown_outputs);
        if (failed != 0)
            $fatal(1, "controller checks failed");
        $finish;
    end

    final
        $display("%0d passed, %0d failed", passed, failed);

endmodule
