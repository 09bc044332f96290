// ============================================================================
// miyrin_ctrl_cosim.sv
// Controller wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps a vector port most significant bit first, so both vectors
// are declared ascending. Bit 0 is then the first node of the instance's
// input or output list, and the bit order matches the gate-level subcircuit.
module miyrin_ctrl_cosim (
    input  logic [0:19] inputs,
    output logic [0:24] outputs
);

    logic [16:0] phase;
    logic [8:0]  code;
    logic [4:0]  lap_a;
    logic [4:0]  lap_b;
    logic        sample;
    logic        run;
    logic        track;
    logic        ring_on;
    logic        valid;
    logic        overflow;

    // Input bits
    for (genvar k = 0; k < 17; k++) begin : g_phase
        assign phase[k] = inputs[3 + k];
    end

    miyrin_ctrl controller (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .enable   (inputs[2]),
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

    // Output bits
    assign outputs[0] = sample;
    assign outputs[1] = run;
    assign outputs[2] = track;
    assign outputs[3] = ring_on;

    for (genvar k = 0; k < 9; k++) begin : g_code
        assign outputs[4 + k] = code[k];
    end

    assign outputs[13] = valid;
    assign outputs[14] = overflow;

    for (genvar k = 0; k < 5; k++) begin : g_laps
        assign outputs[15 + k] = lap_a[k];
        assign outputs[20 + k] = lap_b[k];
    end

endmodule
