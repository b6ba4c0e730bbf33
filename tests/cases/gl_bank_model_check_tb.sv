// Guelift bank model check

// Self-checking bench of the model's VALID, BOOST state, clamp and delay laws, with the laws that
// tests/test_model_run.py writes into gl_bank_model_fit.svh:
//   rise, BOOST high: 0.2 + 0.02 / (VDDL - 0.40)^2     fall, BOOST high: 0.3 + 0.01 / (VDDL - 0.41)^2
//   rise, BOOST low:  0.4 + 0.05 / (VDDL - 0.45)^2     fall, BOOST low:  0.25 + 0.03 / (VDDL - 0.45)^2
// At VDDH 1.2 V VALID rises above 0.4163 V and falls below 0.3918 V, 300 ns late on the rise, and BOOST
// falls above 0.7592 V and rises below 0.7532 V. It prints "failures = N".

`timescale 1ns / 1ps

module gl_bank_model_check_tb;

    localparam real MARGIN = 0.005;

    real        vddl = 0.0;
    real        vddh = 0.0;
    logic [7:0] in   = 8'h00;
    logic       iso  = 1'b1;
    logic [7:0] out;
    logic       valid;
    int         failures = 0;

    gl_bank_model dut (
        .vddl (vddl),
        .vddh (vddh),
        .in   (in),
        .iso  (iso),
        .out  (out),
        .valid(valid)
    );

    task automatic expect_out(input logic [7:0] want, input string what);
        if (out !== want) begin
            $display("FAIL at %0.3f ns: %s: out %b, expected %b", $realtime, what, out, want);
            failures++;
        end
    endtask

    task automatic expect_valid(input logic want, input string what);
        if (valid !== want) begin
            $display("FAIL at %0.3f ns: %s: valid %b, expected %b", $realtime, what, valid, want);
            failures++;
        end
    endtask

    // Toggle every input and check OUT just before and just after the expected delay
    task automatic edge_after(input logic level, input real delay, input string what);
        in = {8{level}};
        #(delay - MARGIN);
        expect_out({8{~level}}, {what, ", before the delay"});
        #(2 * MARGIN);
        expect_out({8{level}}, {what, ", after the delay"});
        #(10.0 - delay - MARGIN);
    endtask

    initial begin
        #1;
        vddh = 1.2;

        // Stay invalid between the thresholds from below
        vddl = 0.40;
        #400;
        expect_valid(1'b0, "VDDL 0.40 V from off");
        expect_out(8'h00, "clamped while invalid");

        // Become valid 300 ns after VDDL passes the rising threshold
        vddl = 0.6;
        #299;
        expect_valid(1'b0, "299 ns after VDDL 0.6 V");
        #2;
        expect_valid(1'b1, "301 ns after VDDL 0.6 V");

        // Hold the outputs low while isolated
        in = 8'hff;
        #20;
        expect_out(8'h00, "isolated with the inputs high");

        // Release: the outputs rise after the BOOST-high rise delay at 0.6 V, 0.7 ns
        iso = 1'b0;
        #(0.7 - MARGIN);
        expect_out(8'h00, "release, before the rise delay");
        #(2 * MARGIN);
        expect_out(8'hff, "release, after the rise delay");
        #10;

        // Fall and rise at 0.6 V, BOOST high: 0.5770 and 0.7 ns
        edge_after(1'b0, 0.577008, "fall at 0.6 V, BOOST high");
        edge_after(1'b1, 0.7, "rise at 0.6 V, BOOST high");

        // Clamp at once on isolation
        iso = 1'b1;
        #0.001;
        expect_out(8'h00, "isolation clamps at once");
        iso = 1'b0;
        #5;
        expect_out(8'hff, "released again");

        // Lose a pulse shorter than the delays
        in = 8'h00;
        #0.2;
        in = 8'hff;
        #5;
        expect_out(8'hff, "a 0.2 ns low pulse is lost");

        // Keep VALID through the hysteresis, drop it at once below the falling threshold
        vddl = 0.40;
        #100;
        expect_valid(1'b1, "VDDL back to 0.40 V");
        expect_out(8'hff, "valid through the hysteresis");
        vddl = 0.35;
        #0.001;
        expect_valid(1'b0, "VDDL 0.35 V");
        expect_out(8'h00, "clamped when VALID falls");

        // Cancel a VALID rise that VDDL takes back within the lag
        vddl = 0.6;
        #100;
        vddl = 0.35;
        #400;
        expect_valid(1'b0, "VDDL up for 100 ns only");

        // Above the BOOST trip: rise 0.8082 ns and fall 0.4949 ns at 0.8 V
        vddl = 0.8;
        #301;
        expect_valid(1'b1, "VDDL 0.8 V");
        #5;
        edge_after(1'b0, 0.494898, "fall at 0.8 V, BOOST low");
        edge_after(1'b1, 0.808163, "rise at 0.8 V, BOOST low");

        // Stay BOOST low inside the hysteresis: fall 0.5704 ns at 0.756 V
        vddl = 0.756;
        #5;
        edge_after(1'b0, 0.570390, "fall at 0.756 V, still BOOST low");

        // BOOST high again below the trip: rise 0.4222 ns at 0.7 V
        vddl = 0.7;
        #5;
        edge_after(1'b1, 0.422222, "rise at 0.7 V, BOOST high");

        // Below the law's vt the lane does not switch
        vddl = 0.405;
        #5;
        in = 8'h00;
        #0.001;
        expect_out(8'hxx, "fall below the law's vt");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
