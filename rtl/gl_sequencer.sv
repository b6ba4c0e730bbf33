// Guelift wake and sleep sequencer

`timescale 1ns / 1ps

module gl_sequencer #(
    parameter int WAKE_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep_req,
    input  logic valid,
    output logic iso,
    output logic sleep_ack,
    output logic ready
);

    localparam int COUNT_BITS = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES) : 1;
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(WAKE_CYCLES - 1);

    logic                  reset_meta;
    logic                  reset_n;
    logic                  valid_meta;
    logic                  valid_sync;
    logic [COUNT_BITS-1:0] count;
    logic                  hold;

    // Synchronise the release of reset
    // rst_n resets at once and is released on the clock, so no flip-flop leaves reset in the middle of an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Synchronise valid
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            valid_meta <= 1'b0;
            valid_sync <= 1'b0;
        end else begin
            valid_meta <= valid;
            valid_sync <= valid_meta;
        end
    end

    // Hold isolation while asleep or invalid
    assign hold = sleep_req || !valid_sync;

    // Count the wake cycles, then release isolation
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            iso   <= 1'b1;
            ready <= 1'b0;
        end else if (hold) begin
            count <= '0;
            iso   <= 1'b1;
            ready <= 1'b0;
        end else if (iso) begin
            if (count == LAST_COUNT) begin
                iso   <= 1'b0;
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // Acknowledge sleep one cycle after isolation
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sleep_ack <= 1'b0;
        end else begin
            sleep_ack <= sleep_req && iso;
        end
    end

endmodule
