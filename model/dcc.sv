// -----------------------------------------------------------------------------
// dcc.sv   Dark-current loop, integrates the TIA output into the sink
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// d(sink)/dt = (wi / ZT_OHM) filtered, filtered = sense / (1 + s/wp).
// The loop gain seen around the TIA is T = wi / (s (1 + s/wp)), the
// transconductor charging the hold capacitor behind the RC low-pass. wp is
// the fitted low-pass pole (2 pi FILTER_HZ), and wi is set so that the
// closed loop's high-pass falls 3 dB at CORNER_HZ:
//   wi = wc^2/wp + wc sqrt(1 + 2 wc^2/wp^2)
// While track is high TRACK_CORNER_HZ and TRACK_FILTER_HZ apply. A filter
// of 0 Hz leaves the integrator alone, with wi = wc.
module dcc #(
    parameter real CORNER_HZ       = 1.0e5,
    parameter real FILTER_HZ       = 0.0,
    parameter real TRACK_CORNER_HZ = 1.0e4,
    parameter real TRACK_FILTER_HZ = 0.0,
    parameter real ZT_OHM          = 1.0e3,
    parameter real INITIAL_A       = 0.0,
    parameter real STEP_S          = 1.0e-12
) (
    input  logic clock,
    input  logic track,
    input  real  sense,
    output real  sink
);
    localparam real PI = 3.14159265358979323846;

    function automatic real unity(input real corner_hz, input real filter_hz);
        real wc, wp;
        wc = 2.0 * PI * corner_hz;
        wp = 2.0 * PI * filter_hz;
        if (filter_hz <= 0.0)
            return wc;
        return wc * wc / wp + wc * $sqrt(1.0 + 2.0 * wc * wc / (wp * wp));
    endfunction

    // Per step, for each mode. A filter of 0 Hz passes the sense at once.
    localparam real RATE        = unity(CORNER_HZ, FILTER_HZ) / ZT_OHM * STEP_S;
    localparam real TRACK_RATE  = unity(TRACK_CORNER_HZ, TRACK_FILTER_HZ) / ZT_OHM * STEP_S;
    localparam real SHARE       = FILTER_HZ > 0.0 ? 1.0 - $exp(-2.0 * PI * FILTER_HZ * STEP_S) : 1.0;
    localparam real TRACK_SHARE = TRACK_FILTER_HZ > 0.0
                                  ? 1.0 - $exp(-2.0 * PI * TRACK_FILTER_HZ * STEP_S) : 1.0;

    initial
        if (FILTER_HZ < 0.0 || TRACK_FILTER_HZ < 0.0)
            $fatal(1, "%m: the filter poles must not be negative");

    // A change of mode changes the rate and the pole alone, so the sink and
    // the filter stay continuous.
    real rate, share, filtered;

    initial begin
        sink     = INITIAL_A;
        filtered = 0.0;
        rate     = RATE;
        share    = SHARE;
    end

    always @(track) begin
        rate  = track ? TRACK_RATE : RATE;
        share = track ? TRACK_SHARE : SHARE;
    end

    always @(posedge clock) begin
        filtered = filtered + share * (sense - filtered);
        sink    <= sink + rate * filtered;
    end
endmodule
