// Sequencer reset test

`timescale 1ns / 1ps

module gl_sequencer_reset_tb;

    localparam int RANDOM_STEPS = 200;

    logic clk;
    logic rst_n;
    logic sleep_req;
    logic valid;
    logic iso;
    logic sleep_ack;
    logic ready;

    logic [2:0] unknown_seen = 3'b000;
    int         unknown_outputs;
    int         seed = 20261219;

    gl_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .sleep_req(sleep_req),
        .valid    (valid),
        .iso      (iso),
        .sleep_ack(sleep_ack),
        .ready    (ready)
    );

    // Record which outputs are X or Z
    task automatic check_outputs(input string step);
        logic [2:0] unknown;
        unknown = {$isunknown(iso), $isunknown(sleep_ack), $isunknown(ready)};
        unknown_seen = unknown_seen | unknown;
        $display("[%0d ns] %s: iso %b sleep_ack %b ready %b", $time, step, iso, sleep_ack, ready);
    endtask

    initial begin
        $display("gl_sequencer_reset_tb: reset with unknown and random inputs");

        // Assert reset with every input unknown
        clk = 1'bx;
        sleep_req = 1'bx;
        valid = 1'bx;
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        #5 check_outputs("reset, inputs unknown");

        // Clock between known and unknown levels in reset
        repeat (4) begin
            #5 clk = 1'b0;
            #5 clk = 1'bx;
            #5 clk = 1'b1;
        end
        #1 check_outputs("reset, clock through X");

        // Drive random inputs in reset
        repeat (RANDOM_STEPS) begin
            #3;
            clk = $random(seed);
            sleep_req = $random(seed);
            valid = $random(seed);
        end
        #1 check_outputs("reset, random inputs");

        // Float the inputs in reset
        clk = 1'bz;
        sleep_req = 1'bz;
        valid = 1'bz;
        #5 check_outputs("reset, inputs floating");

        // Release reset with the inputs known and the clock running
        clk = 1'b0;
        sleep_req = 1'b0;
        valid = 1'b0;
        #7 rst_n = 1'b1;
        repeat (6) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
        check_outputs("released, six clocks");

        unknown_outputs = $countones(unknown_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
