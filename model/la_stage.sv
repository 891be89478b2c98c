// -----------------------------------------------------------------------------
// la_stage.sv   Limiting stage, gain section into a tanh limit
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// out = SWING_V tanh(u (1 + SHAPE_NUM u^2) / (1 + SHAPE_DEN u^2)),
// u = linear / SWING_V, linear = GAIN H(s) in. The stage's gain rises with
// the signal before it limits, because the load of the side that turns off
// carries less current, and SHAPE_NUM and SHAPE_DEN follow that from the
// stage's own DC transfer. Both at zero give a plain tanh. The output
// moves by at most SLEW_V_PER_S, the rate at which the tail current charges
// the load, which a large step shows and the section alone does not. A
// slew of 0 sets no limit.
module la_stage #(
    parameter real GAIN         = 1.0,
    parameter real FZ_HZ        = 0.0,
    parameter real F0_HZ        = 1.0e9,
    parameter real Q            = 0.707,
    parameter real SWING_V      = 0.3,
    parameter real SHAPE_NUM    = 0.0,
    parameter real SHAPE_DEN    = 0.0,
    parameter real SLEW_V_PER_S = 0.0,
    parameter real STEP_S       = 1.0e-12
) (
    input  logic clock,
    input  real  in,
    output real  out
);
    real linear;

    initial
        if (SWING_V <= 0.0 || SHAPE_NUM < 0.0 || SHAPE_DEN < 0.0 || SLEW_V_PER_S < 0.0)
            $fatal(1, "%m: SWING_V (%g) must be positive, the shape (%g, %g) and the slew (%g) not negative",
                   SWING_V, SHAPE_NUM, SHAPE_DEN, SLEW_V_PER_S);

    second_order #(
        .GAIN(GAIN), .FZ_HZ(FZ_HZ), .F0_HZ(F0_HZ), .Q(Q), .STEP_S(STEP_S)
    ) response (
        .clock(clock), .in(in), .out(linear)
    );

    real u, limited;
    assign u       = linear / SWING_V;
    assign limited = SWING_V * $tanh(u * (1.0 + SHAPE_NUM * u * u) / (1.0 + SHAPE_DEN * u * u));

    // Slew, updated at the falling edge, half a step after the section, so
    // that the next stage reads it at its rising edge as it would read the
    // limit alone
    localparam real MOST = SLEW_V_PER_S * STEP_S;
    real slewed = 0.0;

    always @(negedge clock)
        if (limited - slewed > MOST)
            slewed = slewed + MOST;
        else if (slewed - limited > MOST)
            slewed = slewed - MOST;
        else
            slewed = limited;

    assign out = SLEW_V_PER_S > 0.0 ? slewed : limited;
endmodule
