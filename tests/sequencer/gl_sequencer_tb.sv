// Sequencer self-checking testbench

`timescale 1ns / 1ps

module gl_sequencer_tb;

    localparam int WAKE_CYCLES = 8;
    localparam int WAKE_EDGES = WAKE_CYCLES + 2;
    localparam int RESET_EDGES = 2;
    localparam int LOSS_EDGES = 3;
    localparam int RANDOM_CYCLES = 4000;
    localparam int EDGE_LIMIT = 64;

    localparam int ISO = 0;
    localparam int SLEEP_ACK = 1;
    localparam int READY = 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sleep_req = 1'b0;
    logic valid = 1'b0;
    logic iso;
    logic sleep_ack;
    logic ready;

    int failures = 0;
    int compared = 0;
    int mismatches = 0;
    int edges;
    int wakes;
    int acks;
    logic [31:0] random_state = 32'h1d2c_3b4a;

    gl_sequencer #(
        .WAKE_CYCLES(WAKE_CYCLES)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .sleep_req(sleep_req),
        .valid    (valid),
        .iso      (iso),
        .sleep_ack(sleep_ack),
        .ready    (ready)
    );

    // Generate the 50 MHz clock
    always #10 clk = ~clk;

    // Reference model
    // It counts the run of edges on which the request was low and the twice-sampled valid was high, and leaves
    // reset two edges after rst_n is released.
    logic [1:0] reference_reset;
    logic [1:0] reference_valid;
    int         reference_run;
    logic       reference_iso;
    logic       reference_ack;
    logic       reference_ready;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reference_reset <= 2'b00;
        else
            reference_reset <= {reference_reset[0], 1'b1};
    end

    always @(posedge clk or negedge reference_reset[1]) begin
        if (!reference_reset[1]) begin
            reference_valid <= 2'b00;
            reference_run   <= 0;
            reference_iso   <= 1'b1;
            reference_ack   <= 1'b0;
            reference_ready <= 1'b0;
        end else begin
            reference_valid <= {reference_valid[0], valid};
            reference_ack   <= sleep_req && reference_iso;
            if (sleep_req || !reference_valid[1]) begin
                reference_run   <= 0;
                reference_iso   <= 1'b1;
                reference_ready <= 1'b0;
            end else begin
                reference_run   <= reference_run + 1;
                reference_iso   <= (reference_run + 1 < WAKE_CYCLES);
                reference_ready <= (reference_run + 1 >= WAKE_CYCLES);
            end
        end
    end

    // Compare with the reference mid-cycle
    always @(negedge clk) begin
        compared++;
        if (iso !== reference_iso || sleep_ack !== reference_ack || ready !== reference_ready) begin
            mismatches++;
            failures++;
            if (mismatches <= 10)
                $display("[%0d ns] MISMATCH iso %b sleep_ack %b ready %b, reference %b %b %b",
                         $time, iso, sleep_ack, ready, reference_iso, reference_ack, reference_ready);
        end
        if (sleep_ack === 1'b1 && iso !== 1'b1) begin
            failures++;
            $display("[%0d ns] FAIL sleep_ack is high while iso is low", $time);
        end
        if (ready !== ~iso) begin
            failures++;
            $display("[%0d ns] FAIL ready is not the complement of iso", $time);
        end
    end

    // Select an output by index
    function automatic logic output_level(input int which);
        case (which)
            ISO:       return iso;
            SLEEP_ACK: return sleep_ack;
            default:   return ready;
        endcase
    endfunction

    function automatic string output_name(input int which);
        case (which)
            ISO:       return "iso";
            SLEEP_ACK: return "sleep_ack";
            default:   return "ready";
        endcase
    endfunction

    function automatic string clocks(input int count);
        return (count == 1) ? "clock" : "clocks";
    endfunction

    // Count clock edges until an output reaches a level
    task automatic edges_until(input int which, input logic level, output int count);
        count = 0;
        while (output_level(which) !== level && count < EDGE_LIMIT) begin
            @(posedge clk);
            #1;
            count++;
        end
    endtask

    // Check the clocks an output takes to reach a level
    task automatic expect_edges(input string step, input int which, input logic level, input int expected);
        int count;
        edges_until(which, level, count);
        if (count == expected) begin
            $display("[%0d ns] %s: %s went %b after %0d %s", $time, step, output_name(which), level, count,
                     clocks(count));
        end else begin
            failures++;
            $display("[%0d ns] FAIL %s: %s went %b after %0d %s, expected %0d",
                     $time, step, output_name(which), level, count, clocks(count), expected);
        end
    endtask

    // Hold for a number of clocks and check that an output keeps its level
    task automatic expect_held(input string step, input int which, input logic level, input int cycles);
        int moved = 0;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (output_level(which) !== level)
                moved++;
        end
        if (moved == 0) begin
            $display("[%0d ns] %s: %s held %b for %0d clocks", $time, step, output_name(which), level, cycles);
        end else begin
            failures++;
            $display("[%0d ns] FAIL %s: %s left %b on %0d of %0d clocks",
                     $time, step, output_name(which), level, moved, cycles);
        end
    endtask

    // Step the seeded generator
    function automatic int unsigned next_random();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state;
    endfunction

    // Change a synchronous input just after the next edge
    task automatic after_edge();
        @(posedge clk);
        #2;
    endtask

    // Change the asynchronous input well away from an edge
    task automatic mid_cycle();
        @(posedge clk);
        #7;
    endtask

    // Wake from isolation with valid
    task automatic start_active(input string step);
        mid_cycle();
        valid = 1'b1;
        expect_edges(step, ISO, 1'b0, WAKE_EDGES);
    endtask

    initial begin
        $display("gl_sequencer_tb: WAKE_CYCLES %0d, 50 MHz clock", WAKE_CYCLES);

        // Power-up wake
        $display("power-up wake");
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        #1;
        if (iso !== 1'b1 || sleep_ack !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("[%0d ns] FAIL outputs after reset are %b %b %b", $time, iso, sleep_ack, ready);
        end
        expect_held("power-up wake, valid low", ISO, 1'b1, 6);
        mid_cycle();
        valid = 1'b1;
        expect_edges("power-up wake", ISO, 1'b0, WAKE_EDGES);
        if (ready !== 1'b1) begin
            failures++;
            $display("[%0d ns] FAIL ready did not rise with the release", $time);
        end
        expect_held("power-up wake, active", ISO, 1'b0, 5);

        // Sleep handshake with the request held
        $display("sleep handshake with sleep_req held");
        after_edge();
        sleep_req = 1'b1;
        expect_edges("sleep handshake", ISO, 1'b1, 1);
        expect_edges("sleep handshake", SLEEP_ACK, 1'b1, 1);
        mid_cycle();
        valid = 1'b0;
        expect_held("sleep handshake, VDDL off", SLEEP_ACK, 1'b1, 20);
        after_edge();
        sleep_req = 1'b0;
        expect_edges("sleep handshake, request released", SLEEP_ACK, 1'b0, 1);
        expect_held("sleep handshake, VDDL still off", ISO, 1'b1, 10);
        mid_cycle();
        valid = 1'b1;
        expect_edges("sleep handshake, VDDL back", ISO, 1'b0, WAKE_EDGES);

        // Sleep cancelled with VDDL kept on
        $display("sleep cancelled with VDDL kept on");
        after_edge();
        sleep_req = 1'b1;
        expect_edges("sleep cancelled", ISO, 1'b1, 1);
        expect_edges("sleep cancelled", SLEEP_ACK, 1'b1, 1);
        expect_held("sleep cancelled, request held with valid high", ISO, 1'b1, 12);
        after_edge();
        sleep_req = 1'b0;
        expect_edges("sleep cancelled", SLEEP_ACK, 1'b0, 1);
        expect_edges("sleep cancelled", ISO, 1'b0, WAKE_CYCLES - 1);

        // Request during the count
        $display("sleep request during the count");
        mid_cycle();
        valid = 1'b0;
        expect_edges("request during the count, valid lost", ISO, 1'b1, LOSS_EDGES);
        mid_cycle();
        valid = 1'b1;
        repeat (5) @(posedge clk);
        #2 sleep_req = 1'b1;
        expect_edges("request during the count", SLEEP_ACK, 1'b1, 1);
        expect_held("request during the count, held", ISO, 1'b1, 8);
        after_edge();
        sleep_req = 1'b0;
        expect_edges("request during the count, released", SLEEP_ACK, 1'b0, 1);
        expect_edges("request during the count, count restarted", ISO, 1'b0, WAKE_CYCLES - 1);

        // Valid lost while active
        $display("valid lost while active");
        expect_held("valid lost while active, before", ISO, 1'b0, 3);
        mid_cycle();
        valid = 1'b0;
        expect_edges("valid lost while active", ISO, 1'b1, LOSS_EDGES);
        if (ready !== 1'b0) begin
            failures++;
            $display("[%0d ns] FAIL ready stayed high after valid was lost", $time);
        end
        expect_held("valid lost while active, isolated", ISO, 1'b1, 6);
        start_active("valid lost while active, valid back");

        // Valid glitching during the count
        $display("valid glitching during the count");
        mid_cycle();
        valid = 1'b0;
        expect_edges("glitch, valid lost", ISO, 1'b1, LOSS_EDGES);
        mid_cycle();
        valid = 1'b1;
        repeat (4) @(posedge clk);
        #4 valid = 1'b0;
        #8 valid = 1'b1;
        $display("[%0d ns] glitch between edges, which the synchroniser never samples", $time);
        edges_until(ISO, 1'b0, edges);
        if (edges == WAKE_EDGES - 4) begin
            $display("[%0d ns] glitch between edges: iso fell on time", $time);
        end else begin
            failures++;
            $display("[%0d ns] FAIL glitch between edges: iso fell after %0d more clocks, expected %0d",
                     $time, edges, WAKE_EDGES - 4);
        end
        mid_cycle();
        valid = 1'b0;
        expect_edges("glitch, valid lost", ISO, 1'b1, LOSS_EDGES);
        mid_cycle();
        valid = 1'b1;
        repeat (5) @(posedge clk);
        #15 valid = 1'b0;
        #10 valid = 1'b1;
        $display("[%0d ns] glitch across an edge, so the count restarts", $time);
        expect_edges("glitch across an edge", ISO, 1'b0, WAKE_EDGES);
        mid_cycle();
        repeat (3) begin
            #1 valid = 1'b0;
            #1 valid = 1'b1;
        end
        expect_held("glitch train between edges while active", ISO, 1'b0, 4);

        // Reset while active
        $display("reset while active");
        mid_cycle();
        rst_n = 1'b0;
        #1;
        if (iso !== 1'b1 || sleep_ack !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("[%0d ns] FAIL outputs during reset are %b %b %b", $time, iso, sleep_ack, ready);
        end else begin
            $display("[%0d ns] reset while active: iso high at once, without a clock", $time);
        end
        mid_cycle();
        rst_n = 1'b1;
        expect_edges("reset while active, released", ISO, 1'b0, RESET_EDGES + WAKE_EDGES);

        // Release reset just before and just after an edge
        for (int lead = 1; lead <= 19; lead += 18) begin
            $display("reset released %0d ns before an edge, valid high", lead);
            mid_cycle();
            rst_n = 1'b0;
            @(posedge clk);
            #(20 - lead);
            rst_n = 1'b1;
            expect_edges("reset released near an edge", ISO, 1'b0, RESET_EDGES + WAKE_EDGES);
        end

        // Random sequences against the reference
        $display("random sequences, %0d clocks", RANDOM_CYCLES);
        wakes = 0;
        acks = 0;
        repeat (RANDOM_CYCLES) begin
            int unsigned draw;
            int unsigned offset;
            logic was_iso;
            logic was_ack;

            @(posedge clk);
            was_iso = iso;
            was_ack = sleep_ack;
            draw = next_random();
            #2;
            if (draw[4:0] == 0)
                sleep_req = ~sleep_req;
            offset = 1 + (int'(draw[15:8]) % 17);
            #(offset);
            if (draw[20:16] == 0)
                valid = ~valid;
            else if (draw[23:21] == 0 && offset < 16) begin
                valid = ~valid;
                #1 valid = ~valid;
            end
            @(negedge clk);
            if (was_iso && !iso)
                wakes++;
            if (!was_ack && sleep_ack)
                acks++;
        end
        $display("random sequences: %0d wakes, %0d sleep acknowledgements, %0d mismatches",
                 wakes, acks, mismatches);
        if (wakes < 10 || acks < 10) begin
            failures++;
            $display("FAIL the random sequences reached too few wakes or acknowledgements");
        end

        $display("compared %0d clocks with the reference", compared);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
