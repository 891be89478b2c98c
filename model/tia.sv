// -----------------------------------------------------------------------------
// tia.sv   Transimpedance stage with a complex pole pair
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// out = ZT_OHM H(s) (photocurrent - sink), with no limit
module tia #(
    parameter real ZT_OHM = 1.0e3,
    parameter real FZ_HZ  = 0.0,
    parameter real F0_HZ  = 1.0e9,
    parameter real Q      = 0.707,
    parameter real STEP_S = 1.0e-12
) (
    input  logic clock,
    input  real  photocurrent,
    input  real  sink,
    output real  out
);
    real net_current;

    assign net_current = photocurrent - sink;

    second_order #(
        .GAIN(ZT_OHM), .FZ_HZ(FZ_HZ), .F0_HZ(F0_HZ), .Q(Q), .STEP_S(STEP_S)
    ) response (
        .clock(clock), .in(net_current), .out(out)
    );
endmodule
