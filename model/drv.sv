// -----------------------------------------------------------------------------
// drv.sv   Line driver, gain section into a tanh limit
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// The driver's equation is a limiting stage's, with its own fitted section
// and the swing it reaches into the line.
module drv #(
    parameter real GAIN    = 1.0,
    parameter real FZ_HZ   = 0.0,
    parameter real F0_HZ   = 1.0e9,
    parameter real Q       = 0.707,
    parameter real SWING_V = 0.3,
    parameter real STEP_S  = 1.0e-12
) (
    input  logic clock,
    input  real  in,
    output real  out
);
    la_stage #(
        .GAIN(GAIN), .FZ_HZ(FZ_HZ), .F0_HZ(F0_HZ), .Q(Q), .SWING_V(SWING_V),
        .STEP_S(STEP_S)
    ) stage (
        .clock(clock), .in(in), .out(out)
    );
endmodule
