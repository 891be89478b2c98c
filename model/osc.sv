// -----------------------------------------------------------------------------
// osc.sv   Offset loop, integrates la4's output into a correction
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// d(correction)/dt = k sense with k = 2 pi CORNER_HZ / (LA2 LA3 LA4 gains).
// The correction is subtracted at la2's input, where it stands for the
// current that the transistor loop injects at la1's outputs. While track is
// high the corner is TRACK_CORNER_HZ.
module osc #(
    parameter real CORNER_HZ       = 1.0e5,
    parameter real TRACK_CORNER_HZ = 1.0e4,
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
    localparam real RATE       = 2.0 * 3.14159265358979323846 * CORNER_HZ
                                 / (LA2_GAIN * LA3_GAIN * LA4_GAIN);
    localparam real TRACK_RATE = 2.0 * 3.14159265358979323846 * TRACK_CORNER_HZ
                                 / (LA2_GAIN * LA3_GAIN * LA4_GAIN);

    initial correction = 0.0;

    // The exact update of a pure integrator over a held step is this sum.
    // A change of mode changes the rate alone, so the correction stays
    // continuous. The product with the step is kept per mode, because the
    // update runs every step.
    real gain_per_step;

    initial gain_per_step = RATE * STEP_S;

    always @(track)
        gain_per_step = (track ? TRACK_RATE : RATE) * STEP_S;

    always @(posedge clock)
        correction <= correction + gain_per_step * sense;
endmodule
