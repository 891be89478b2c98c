// -----------------------------------------------------------------------------
// dcc.sv   Dark-current loop, integrates the TIA output into the sink
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// d(sink)/dt = (2 pi CORNER_HZ / ZT_OHM) sense, which closes around the TIA
// into a first-order high-pass at CORNER_HZ seen from the input current
module dcc #(
    parameter real CORNER_HZ = 1.0e5,
    parameter real ZT_OHM    = 1.0e3,
    parameter real INITIAL_A = 0.0,
    parameter real STEP_S    = 1.0e-12
) (
    input  logic clock,
    input  real  sense,
    output real  sink
);
    localparam real RATE = 2.0 * 3.14159265358979323846 * CORNER_HZ / ZT_OHM;

    initial sink = INITIAL_A;

    // The exact update of a pure integrator over a held step is this sum
    always @(posedge clock)
        sink <= sink + RATE * STEP_S * sense;
endmodule
