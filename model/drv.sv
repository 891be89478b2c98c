// -----------------------------------------------------------------------------
// drv.sv   Line driver, gain section into a tanh limit, with squelch
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// out = SWING_V tanh(u (1 + SHAPE_NUM u^2) / (1 + SHAPE_DEN u^2)),
// u = linear / SWING_V, linear = GAIN H(s) in, as in a limiting stage, with
// the driver's own fitted section, limit shape and the swing it reaches into
// the line. While squelch is high the output sits at -SWING_V,
// as the transistor driver does with its tail steered to one side.
module drv #(
    parameter real GAIN    = 1.0,
    parameter real FZ_HZ   = 0.0,
    parameter real F0_HZ   = 1.0e9,
    parameter real Q       = 0.707,
    parameter real SWING_V   = 0.3,
    parameter real SHAPE_NUM = 0.0,
    parameter real SHAPE_DEN = 0.0,
    parameter real STEP_S    = 1.0e-12
) (
    input  logic clock,
    input  logic squelch,
    input  real  in,
    output real  out
);
    real linear;

    initial
        if (SWING_V <= 0.0 || SHAPE_NUM < 0.0 || SHAPE_DEN < 0.0)
            $fatal(1, "%m: SWING_V (%g) must be positive and the shape (%g, %g) not negative",
                   SWING_V, SHAPE_NUM, SHAPE_DEN);

    second_order #(
        .GAIN(GAIN), .FZ_HZ(FZ_HZ), .F0_HZ(F0_HZ), .Q(Q), .STEP_S(STEP_S)
    ) response (
        .clock(clock), .in(in), .out(linear)
    );

    real u;
    assign u   = linear / SWING_V;
    assign out = squelch ? -SWING_V
                         : SWING_V * $tanh(u * (1.0 + SHAPE_NUM * u * u) / (1.0 + SHAPE_DEN * u * u));
endmodule
