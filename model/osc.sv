// -----------------------------------------------------------------------------
// osc.sv   Offset loop, low-pass of la4's output into a correction
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// correction = k sense / (1 + s/wp), k = LOOP_GAIN / (LA2 LA3 LA4 gains).
// The loop has finite gain: a preamplifier, an RC low-pass and an output
// pair, so T = LOOP_GAIN / (1 + s/wp) around la2 to la4, and it senses la4
// as la4 limits it. wp is set so that the closed loop's high-pass falls
// 3 dB at CORNER_HZ:
//   wp = wc / sqrt((1 + LOOP_GAIN)^2 - 2)
// The correction is subtracted at la2's input, where it stands for the
// current that the transistor loop injects at la1's outputs. While track is
// high the corner is TRACK_CORNER_HZ at the same gain, as the transistor
// loop slows its filter alone.
module osc #(
    parameter real CORNER_HZ       = 1.0e5,
    parameter real TRACK_CORNER_HZ = 1.0e4,
    parameter real LOOP_GAIN       = 10.0,
    parameter real LA2_GAIN        = 1.0,
    parameter real LA3_GAIN        = 1.0,
    parameter real LA4_GAIN        = 1.0,
    parameter real STEP_S          = 1.0e-12
) (
    input  logic clock,
    input  logic track,
    input  real  sense,
    output real  correction
);
    localparam real PI     = 3.14159265358979323846;
    localparam real K      = LOOP_GAIN / (LA2_GAIN * LA3_GAIN * LA4_GAIN);
    localparam real GROWTH = (1.0 + LOOP_GAIN) * (1.0 + LOOP_GAIN) - 2.0;

    initial
        if (GROWTH <= 0.0)
            $fatal(1, "%m: LOOP_GAIN (%g) must exceed sqrt(2) - 1", LOOP_GAIN);

    // Share of the step toward k sense, for each mode
    localparam real SHARE       = 1.0 - $exp(-2.0 * PI * CORNER_HZ * STEP_S / $sqrt(GROWTH));
    localparam real TRACK_SHARE = 1.0 - $exp(-2.0 * PI * TRACK_CORNER_HZ * STEP_S / $sqrt(GROWTH));

    // A change of mode changes the pole alone, so the correction stays
    // continuous.
    real share;

    initial begin
        correction = 0.0;
        share      = SHARE;
    end

    always @(track)
        share = track ? TRACK_SHARE : SHARE;

    always @(posedge clock)
        correction <= correction + share * (K * sense - correction);
endmodule
