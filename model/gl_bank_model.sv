// Guelift bank model

// Real-number model of the eight-lane up-level shifter with its detector and isolation clamp.
// Each lane's edge delay follows a law in VDDL whose parameters come from the per-corner fit of the
// extracted lane, in gl_bank_model_fit.svh (written by model/bench.py; pass its folder with -I):
//
//     delay = t0 + k / (VDDL - vt)^2        for VDDL > vt; below vt the lane does not switch (out = x)
//
// with one law for each edge (rise, fall) and each BOOST state (high below the BOOST trip, low above it).
// The law is charge over a square-law current: most of an edge's time goes to the inv_4 slewing IN through the
// coupling capacitors and the coupled device slewing N1, both at a current that grows as (VDDL - vt)^2, while
// the VDDH stages add a fixed t0 (doc/notes/lane-rebuild.md). Duty distortion is the rise and fall difference.
// The VALID and BOOST thresholds are the detector's design taps, not fitted; doc/notes/model.md has the figures.

`timescale 1ns / 1ps

module gl_bank_model #(
    parameter real VALID_RISE_RATIO = 17.0 / 49.0,   // VALID rises above this share of VDDH
    parameter real VALID_FALL_RATIO = 16.0 / 49.0,   // and falls below this one
    parameter real VALID_DELAY_NS   = 300.0,         // detector lag from VDDL valid to VALID high
    parameter real BOOST_TRIP_RATIO = 31.0 / 49.0,   // BOOST falls above this share of VDDH
    parameter real BOOST_HYSTERESIS = 0.006          // and rises again this many volts lower
) (
    input  real        vddl,
    input  real        vddh,
    input  logic [7:0] in,
    input  logic       iso,
    output logic [7:0] out,
    output logic       valid
);

    `include "gl_bank_model_fit.svh"

    localparam int LANES = 8;

    logic        valid_level;   // the VALID comparator, before the detector's lag
    logic        boost;
    logic        enable;
    int unsigned valid_change;
    logic [32:0] valid_scheduled;

    // Delay law of one edge
    function automatic real law(input real t0, input real k, input real vt, input real v);
        if (v > vt)
            return t0 + k / ((v - vt) * (v - vt));
        return -1.0;
    endfunction

    function automatic real rise_delay(input real v, input logic boosted);
        if (boosted)
            return law(RISE_BOOST_HIGH_T0, RISE_BOOST_HIGH_K, RISE_BOOST_HIGH_VT, v);
        return law(RISE_BOOST_LOW_T0, RISE_BOOST_LOW_K, RISE_BOOST_LOW_VT, v);
    endfunction

    function automatic real fall_delay(input real v, input logic boosted);
        if (boosted)
            return law(FALL_BOOST_HIGH_T0, FALL_BOOST_HIGH_K, FALL_BOOST_HIGH_VT, v);
        return law(FALL_BOOST_LOW_T0, FALL_BOOST_LOW_K, FALL_BOOST_LOW_VT, v);
    endfunction

    // Start with VDDL off and the outputs clamped
    initial begin
        valid_level  = 1'b0;
        valid        = 1'b0;
        out          = '0;
        boost        = 1'b1;
        valid_change = 0;
    end

    // Compare VDDL with the detector's thresholds
    always @(vddl or vddh) begin
        if (vddl > VALID_RISE_RATIO * vddh)
            valid_level = 1'b1;
        else if (vddl < VALID_FALL_RATIO * vddh)
            valid_level = 1'b0;

        if (vddl > BOOST_TRIP_RATIO * vddh)
            boost = 1'b0;
        else if (vddl < BOOST_TRIP_RATIO * vddh - BOOST_HYSTERESIS)
            boost = 1'b1;
    end

    // Raise VALID after the lag, drop it at once
    // Each change carries a number, so a rise that VDDL takes back within the lag never arrives.
    always @(valid_level) begin
        valid_change = valid_change + 1;
        if (valid_level)
            valid_scheduled <= #(VALID_DELAY_NS) {valid_change, 1'b1};
        else
            valid = 1'b0;
    end

    always @(valid_scheduled)
        if (valid_scheduled[32:1] == valid_change)
            valid = valid_scheduled[0];

    // Enable the lanes while VALID is high and isolation is off
    assign enable = valid && (iso === 1'b0);

    // Lanes
    // An input edge reaches OUT after its law's delay at the VDDL and BOOST state of that moment. A later edge or
    // the clamp cancels an edge still on its way, as a lane loses a pulse shorter than its delay.
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        int unsigned change = 0;
        logic [32:0] scheduled;
        real         delay;

        always @(in[lane] or enable) begin
            change = change + 1;
            if (!enable) begin
                out[lane] = 1'b0;
            end else if (in[lane] !== 1'b0 && in[lane] !== 1'b1) begin
                out[lane] = 1'bx;
            end else begin
                delay = in[lane] ? rise_delay(vddl, boost) : fall_delay(vddl, boost);
                if (delay < 0.0)
                    out[lane] = 1'bx;
                else
                    scheduled <= #(delay) {change, in[lane]};
            end
        end

        always @(scheduled)
            if (scheduled[32:1] == change)
                out[lane] = scheduled[0];
    end

endmodule
