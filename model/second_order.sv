// -----------------------------------------------------------------------------
// second_order.sv   Pole pair with optional zero, exact held-input update
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// H(s) = GAIN (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2), with no zero when
// FZ_HZ <= 0. The states are scaled by w0 so that both carry the input's unit:
//   z0' = w0 z1
//   z1' = -w0 z0 - (w0/Q) z1 + w0 u
//   y   = GAIN (z0 + (w0/wz) z1)
// Over one step of held input, z(n+1) = PHI z(n) + GAMMA u(n), with
// PHI = e^{AT} = a0 I + a1 A and GAMMA = A^-1 (PHI - I) B = [1 - a0, a1 w0].
module second_order #(
    parameter real GAIN   = 1.0,
    parameter real FZ_HZ  = 0.0,
    parameter real F0_HZ  = 1.0e9,
    parameter real Q      = 0.707,
    parameter real STEP_S = 1.0e-12
) (
    input  logic clock,
    input  real  in,
    output real  out
);
    localparam real PI = 3.14159265358979323846;

    // Cayley-Hamilton coefficient a0 (which = 0) or a1 (which = 1) of e^{AT}.
    // A pair closer than 1e-6 of a step is taken as repeated, where the
    // distinct-pole formula would lose its digits to cancellation.
    function automatic real cayley_hamilton(input integer which, input real f0,
                                            input real q, input real step);
        real w0, alpha, separation, omega, decay, l1, l2, e1, e2;
        w0         = 2.0 * PI * f0;
        alpha      = w0 / (2.0 * q);
        separation = alpha * alpha - w0 * w0;

        if (separation < 0.0 && $sqrt(-separation) * step > 1.0e-6) begin
            omega = $sqrt(-separation);
            decay = $exp(-alpha * step);
            if (which == 0)
                return decay * ($cos(omega * step) + alpha * $sin(omega * step) / omega);
            return decay * $sin(omega * step) / omega;
        end

        if (separation > 0.0 && $sqrt(separation) * step > 1.0e-6) begin
            l2 = -alpha - $sqrt(separation);
            l1 = w0 * w0 / l2;
            e1 = $exp(l1 * step);
            e2 = $exp(l2 * step);
            if (which == 0)
                return (l1 * e2 - l2 * e1) / (l1 - l2);
            return (e1 - e2) / (l1 - l2);
        end

        decay = $exp(-alpha * step);
        if (which == 0)
            return (1.0 + alpha * step) * decay;
        return step * decay;
    endfunction

    // Discrete-time section
    localparam real W0     = 2.0 * PI * F0_HZ;
    localparam real A0     = cayley_hamilton(0, F0_HZ, Q, STEP_S);
    localparam real A1     = cayley_hamilton(1, F0_HZ, Q, STEP_S);
    localparam real PHI00  = A0;
    localparam real PHI01  = A1 * W0;
    localparam real PHI10  = -A1 * W0;
    localparam real PHI11  = A0 - A1 * W0 / Q;
    localparam real GAMMA0 = 1.0 - A0;
    localparam real GAMMA1 = A1 * W0;
    localparam real ZERO   = FZ_HZ > 0.0 ? F0_HZ / FZ_HZ : 0.0;

    // States and their next values are array words, which Icarus loads
    // faster than plain real variables.
    real z [0:1];
    real next [0:1];

    initial begin
        if (F0_HZ <= 0.0 || Q <= 0.0)
            $fatal(1, "%m: F0_HZ (%g) and Q (%g) must be positive", F0_HZ, Q);
        z[0] = 0.0;
        z[1] = 0.0;
        out  = 0.0;
    end

    always @(posedge clock) begin
        next[0] = PHI00 * z[0] + PHI01 * z[1] + GAMMA0 * in;
        next[1] = PHI10 * z[0] + PHI11 * z[1] + GAMMA1 * in;
        z[0]    = next[0];
        z[1]    = next[1];
        out    <= GAIN * (next[0] + ZERO * next[1]);
    end
endmodule
