// Guelift sequencer for d_cosim

`timescale 1ns / 1ps

// The Icarus shim fills each vector from its most significant bit, so the
// first node in the d_cosim instance's list lands on bit 3 here.
module gl_sequencer_cosim (
    input  wire [3:0] inputs,
    output wire [2:0] outputs
);

    gl_sequencer #(
        .WAKE_CYCLES(8)
    ) sequencer (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .sleep_req(inputs[1]),
        .valid    (inputs[0]),
        .iso      (outputs[2]),
        .sleep_ack(outputs[1]),
        .ready    (outputs[0])
    );

endmodule
