// -----------------------------------------------------------------------------
// dcc.sv   Dark-current loop, integrates the TIA output into the sink
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// d(sink)/dt = (2 pi CORNER_HZ / ZT_OHM) sense, which closes around the TIA
// into a first-order high-pass at CORNER_HZ seen from the input current.
// While track is high the corner is TRACK_CORNER_HZ.
module dcc #(
    parameter real CORNER_HZ       = 1.0e5,
    parameter real TRACK_CORNER_HZ = 1.0e4,
    parameter real ZT_OHM          = 1.0e3,
    parameter real INITIAL_A       = 0.0,
    parameter real STEP_S          = 1.0e-12
) (
    input  logic clock,
    input  logic track,
    input  real  sense,
    output real  sink
);
    localparam real RATE       = 2.0 * 3.14159265358979323846 * CORNER_HZ / ZT_OHM;
    localparam real TRACK_RATE = 2.0 * 3.14159265358979323846 * TRACK_CORNER_HZ / ZT_OHM;

    initial sink = INITIAL_A;

    // The exact update of a pure integrator over a held step is this sum.
    // A change of mode changes the rate alone, so the sink stays
    // continuous. The product with the step is kept per mode, because the
    // update runs every step.
    real gain_per_step;

    initial gain_per_step = RATE * STEP_S;

    always @(track)
        gain_per_step = (track ? TRACK_RATE : RATE) * STEP_S;

    always @(posedge clock)
        sink <= sink + gain_per_step * sense;
endmodule
