// -----------------------------------------------------------------------------
// krait_rx.sv   Receiver chain with its loops and signal detector
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

// Every block updates at the rising clock edge from the values its inputs
// held before that edge (nonblocking assignments), so a step sees the
// previous step's outputs in any evaluation order. The tanh limits and the
// two subtractions are continuous and follow within the same step.
module krait_rx #(
    parameter real TIA_ZT_OHM    = 0.0,
    parameter real TIA_FZ_HZ     = 0.0,
    parameter real TIA_F0_HZ     = 0.0,
    parameter real TIA_Q         = 0.0,
    parameter real LA1_GAIN      = 0.0,
    parameter real LA1_FZ_HZ     = 0.0,
    parameter real LA1_F0_HZ     = 0.0,
    parameter real LA1_Q         = 0.0,
    parameter real LA1_SWING_V   = 0.0,
    parameter real LA1_SHAPE_NUM = 0.0,
    parameter real LA1_SHAPE_DEN = 0.0,
    parameter real LA1_SLEW_V_PER_S = 0.0,
    parameter real LA2_GAIN      = 0.0,
    parameter real LA2_FZ_HZ     = 0.0,
    parameter real LA2_F0_HZ     = 0.0,
    parameter real LA2_Q         = 0.0,
    parameter real LA2_SWING_V   = 0.0,
    parameter real LA2_SHAPE_NUM = 0.0,
    parameter real LA2_SHAPE_DEN = 0.0,
    parameter real LA2_SLEW_V_PER_S = 0.0,
    parameter real LA3_GAIN      = 0.0,
    parameter real LA3_FZ_HZ     = 0.0,
    parameter real LA3_F0_HZ     = 0.0,
    parameter real LA3_Q         = 0.0,
    parameter real LA3_SWING_V   = 0.0,
    parameter real LA3_SHAPE_NUM = 0.0,
    parameter real LA3_SHAPE_DEN = 0.0,
    parameter real LA3_SLEW_V_PER_S = 0.0,
    parameter real LA4_GAIN      = 0.0,
    parameter real LA4_FZ_HZ     = 0.0,
    parameter real LA4_F0_HZ     = 0.0,
    parameter real LA4_Q         = 0.0,
    parameter real LA4_SWING_V   = 0.0,
    parameter real LA4_SHAPE_NUM = 0.0,
    parameter real LA4_SHAPE_DEN = 0.0,
    parameter real LA4_SLEW_V_PER_S = 0.0,
    parameter real DRV_GAIN      = 0.0,
    parameter real DRV_FZ_HZ     = 0.0,
    parameter real DRV_F0_HZ     = 0.0,
    parameter real DRV_Q         = 0.0,
    parameter real DRV_SWING_V   = 0.0,
    parameter real DRV_SHAPE_NUM = 0.0,
    parameter real DRV_SHAPE_DEN = 0.0,
    parameter real DCC_CORNER_HZ       = 0.0,
    parameter real OSC_CORNER_HZ       = 0.0,
    parameter real DCC_TRACK_CORNER_HZ = 0.0,
    parameter real OSC_TRACK_CORNER_HZ = 0.0,
    parameter real DCC_FILTER_HZ       = 0.0,
    parameter real DCC_TRACK_FILTER_HZ = 0.0,
    parameter real OSC_LOOP_GAIN       = 10.0,
    parameter real IMEAN_A             = 0.0,

    // Signal detector, which only the logic's testbench sets
    parameter real SIGDET_COUPLING_HZ  = 1.0e6,
    parameter real SIGDET_FILTER_HZ    = 3.0e6,
    parameter real SIGDET_ASSERT_V     = 0.0,
    parameter real SIGDET_DEASSERT_V   = 0.0,

    // One step, the testbench's clock period
    parameter real STEP_S = 1.0e-12
) (
    input  logic clock,
    input  logic track = 1'b0,
    input  logic sq    = 1'b0,
    input  real  photocurrent,
    output real  out,
    output logic det_lo,
    output logic det_hi
);
    real sink, tia_out, la1_out, la2_in, la2_out, la3_out, la4_out, correction;
    real sigdet_level;

    // Values the sections cannot check
    initial begin
        if (TIA_ZT_OHM <= 0.0 || LA1_GAIN <= 0.0 || LA2_GAIN <= 0.0
                || LA3_GAIN <= 0.0 || LA4_GAIN <= 0.0 || DRV_GAIN <= 0.0)
            $fatal(1, "%m: the transimpedance and every gain must be positive (given by -P)");
        if (DCC_CORNER_HZ < 0.0 || OSC_CORNER_HZ < 0.0
                || DCC_TRACK_CORNER_HZ < 0.0 || OSC_TRACK_CORNER_HZ < 0.0)
            $fatal(1, "%m: the loop corners must not be negative");
    end

    // Signal path
    tia #(
        .ZT_OHM(TIA_ZT_OHM), .FZ_HZ(TIA_FZ_HZ), .F0_HZ(TIA_F0_HZ), .Q(TIA_Q),
        .STEP_S(STEP_S)
    ) tia (
        .clock(clock), .photocurrent(photocurrent), .sink(sink), .out(tia_out)
    );

    la_stage #(
        .GAIN(LA1_GAIN), .FZ_HZ(LA1_FZ_HZ), .F0_HZ(LA1_F0_HZ), .Q(LA1_Q),
        .SWING_V(LA1_SWING_V),
        .SHAPE_NUM(LA1_SHAPE_NUM), .SHAPE_DEN(LA1_SHAPE_DEN),
        .SLEW_V_PER_S(LA1_SLEW_V_PER_S), .STEP_S(STEP_S)
    ) la1 (
        .clock(clock), .in(tia_out), .out(la1_out)
    );

    assign la2_in = la1_out - correction;

    la_stage #(
        .GAIN(LA2_GAIN), .FZ_HZ(LA2_FZ_HZ), .F0_HZ(LA2_F0_HZ), .Q(LA2_Q),
        .SWING_V(LA2_SWING_V),
        .SHAPE_NUM(LA2_SHAPE_NUM), .SHAPE_DEN(LA2_SHAPE_DEN),
        .SLEW_V_PER_S(LA2_SLEW_V_PER_S), .STEP_S(STEP_S)
    ) la2 (
        .clock(clock), .in(la2_in), .out(la2_out)
    );

    la_stage #(
        .GAIN(LA3_GAIN), .FZ_HZ(LA3_FZ_HZ), .F0_HZ(LA3_F0_HZ), .Q(LA3_Q),
        .SWING_V(LA3_SWING_V),
        .SHAPE_NUM(LA3_SHAPE_NUM), .SHAPE_DEN(LA3_SHAPE_DEN),
        .SLEW_V_PER_S(LA3_SLEW_V_PER_S), .STEP_S(STEP_S)
    ) la3 (
        .clock(clock), .in(la2_out), .out(la3_out)
    );

    la_stage #(
        .GAIN(LA4_GAIN), .FZ_HZ(LA4_FZ_HZ), .F0_HZ(LA4_F0_HZ), .Q(LA4_Q),
        .SWING_V(LA4_SWING_V),
        .SHAPE_NUM(LA4_SHAPE_NUM), .SHAPE_DEN(LA4_SHAPE_DEN),
        .SLEW_V_PER_S(LA4_SLEW_V_PER_S), .STEP_S(STEP_S)
    ) la4 (
        .clock(clock), .in(la3_out), .out(la4_out)
    );

    drv #(
        .GAIN(DRV_GAIN), .FZ_HZ(DRV_FZ_HZ), .F0_HZ(DRV_F0_HZ), .Q(DRV_Q),
        .SWING_V(DRV_SWING_V),
        .SHAPE_NUM(DRV_SHAPE_NUM), .SHAPE_DEN(DRV_SHAPE_DEN), .STEP_S(STEP_S)
    ) drv (
        .clock(clock), .squelch(sq), .in(la4_out), .out(out)
    );

    // Signal detector
    sigdet #(
        .COUPLING_HZ(SIGDET_COUPLING_HZ), .FILTER_HZ(SIGDET_FILTER_HZ),
        .ASSERT_V(SIGDET_ASSERT_V), .DEASSERT_V(SIGDET_DEASSERT_V), .STEP_S(STEP_S)
    ) sigdet (
        .clock(clock), .in(la2_out), .level(sigdet_level), .det_lo(det_lo),
        .det_hi(det_hi)
    );

    // Loops, started at their equilibrium for the mean photocurrent
    dcc #(
        .CORNER_HZ(DCC_CORNER_HZ), .FILTER_HZ(DCC_FILTER_HZ),
        .TRACK_CORNER_HZ(DCC_TRACK_CORNER_HZ), .TRACK_FILTER_HZ(DCC_TRACK_FILTER_HZ),
        .ZT_OHM(TIA_ZT_OHM), .INITIAL_A(IMEAN_A), .STEP_S(STEP_S)
    ) dcc (
        .clock(clock), .track(track), .sense(tia_out), .sink(sink)
    );

    osc #(
        .CORNER_HZ(OSC_CORNER_HZ), .TRACK_CORNER_HZ(OSC_TRACK_CORNER_HZ),
        .LOOP_GAIN(OSC_LOOP_GAIN), .LA2_GAIN(LA2_GAIN), .LA3_GAIN(LA3_GAIN), .LA4_GAIN(LA4_GAIN), .STEP_S(STEP_S)
    ) osc (
        .clock(clock), .track(track), .sense(la4_out), .correction(correction)
    );
endmodule
