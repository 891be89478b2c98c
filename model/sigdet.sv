// -----------------------------------------------------------------------------
// sigdet.sv   Signal detector on la2, two levels with hysteresis
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// level = low-pass at FILTER_HZ of |high-pass at COUPLING_HZ of in|
// det_lo = level > ASSERT_V, det_hi = level > DEASSERT_V
// The levels stand for the ladder's taps, referred to the rectified level of
// la2's differential output, so the preamplifier's gain drops out.
module sigdet #(
    parameter real COUPLING_HZ = 1.0e6,
    parameter real FILTER_HZ   = 3.0e6,
    parameter real ASSERT_V    = 0.0,
    parameter real DEASSERT_V  = 0.0,
    parameter real STEP_S      = 1.0e-12
) (
    input  logic clock,
    input  real  in,
    output real  level,
    output logic det_lo,
    output logic det_hi
);
    localparam real PI = 3.14159265358979323846;

    // Exact update of a first-order low-pass over a held step
    localparam real COUPLING_SHARE = 1.0 - $exp(-2.0 * PI * COUPLING_HZ * STEP_S);
    localparam real FILTER_SHARE   = 1.0 - $exp(-2.0 * PI * FILTER_HZ * STEP_S);

    // The coupling's high-pass output is in - coupled_mean
    real coupled_mean;
    real rectified;

    initial begin
        if (COUPLING_HZ <= 0.0 || FILTER_HZ <= 0.0)
            $fatal(1, "%m: COUPLING_HZ (%g) and FILTER_HZ (%g) must be positive",
                   COUPLING_HZ, FILTER_HZ);
        if (ASSERT_V < 0.0 || DEASSERT_V < ASSERT_V)
            $fatal(1, "%m: need 0 <= ASSERT_V (%g) <= DEASSERT_V (%g)", ASSERT_V, DEASSERT_V);
        coupled_mean = 0.0;
        level        = 0.0;
    end

    always @(posedge clock) begin
        rectified     = in > coupled_mean ? in - coupled_mean : coupled_mean - in;
        coupled_mean <= coupled_mean + COUPLING_SHARE * (in - coupled_mean);
        level        <= level + FILTER_SHARE * (rectified - level);
    end

    assign det_lo = level > ASSERT_V;
    assign det_hi = level > DEASSERT_V;
endmodule
