// Guelift bank model delay bench

// Sets VDDL and VDDH from +vddl= and +vddh= (volts), waits for VALID, releases the isolation and drives every
// lane with the lane bench's pulses: IN rises 5 ns after the release, then toggles every 10 ns, four edges in all.
// From the release on, it prints one line for each edge of every IN and OUT, "edge NAME LANE LEVEL TIME_NS", for model/bench.py.

`timescale 1ns / 1ps

module gl_bank_model_tb;

    localparam real WAIT_NS  = 10000.0;
    localparam int  EDGES    = 4;
    localparam real START_NS = 5.0;
    localparam real PULSE_NS = 10.0;
    localparam real TAIL_NS  = 30.0;

    real        vddl;
    real        vddh;
    real        supply_low;
    real        supply_high;
    logic [7:0] in;
    logic       iso;
    logic [7:0] out;
    logic       valid;
    logic       watching = 1'b0;

    gl_bank_model dut (
        .vddl (vddl),
        .vddh (vddh),
        .in   (in),
        .iso  (iso),
        .out  (out),
        .valid(valid)
    );

    // Print every edge after the release
    for (genvar lane = 0; lane < 8; lane++) begin : watch
        always @(in[lane])
            if (watching)
                $display("edge in %0d %b %0.4f", lane, in[lane], $realtime);
        always @(out[lane])
            if (watching)
                $display("edge out %0d %b %0.4f", lane, out[lane], $realtime);
    end

    initial begin
        in   = 8'h00;
        iso  = 1'b1;
        vddl = 0.0;
        vddh = 0.0;

        // Apply the supplies
        if (!$value$plusargs("vddl=%f", supply_low) || !$value$plusargs("vddh=%f", supply_high))
            $fatal(1, "give +vddl=VOLTS and +vddh=VOLTS");
        #1;
        vddh = supply_high;
        vddl = supply_low;
        $display("model: VDDL %0.4f V, VDDH %0.4f V", vddl, vddh);

        // Wait for VALID, then release
        fork
            wait (valid === 1'b1);
            #(WAIT_NS);
        join_any
        if (valid !== 1'b1)
            $fatal(1, "VALID is still low %0.0f ns after the supplies", WAIT_NS);
        $display("model: VALID at %0.4f ns, BOOST %b", $realtime, dut.boost);
        watching = 1'b1;
        iso = 1'b0;

        // Pulse every lane
        #(START_NS);
        repeat (EDGES) begin
            in = ~in;
            #(PULSE_NS);
        end
        #(TAIL_NS);
        $display("model: done at %0.4f ns", $realtime);
        $finish;
    end

endmodule
