// -----------------------------------------------------------------------------
// chain_instance.svh   The model chain inside a testbench
// -----------------------------------------------------------------------------

// Needs clock, track, photocurrent, out, STEP_PS and the chain parameters in
// scope.
    krait_rx #(
        .TIA_ZT_OHM(TIA_ZT_OHM), .TIA_FZ_HZ(TIA_FZ_HZ), .TIA_F0_HZ(TIA_F0_HZ),
        .TIA_Q(TIA_Q), .LA1_GAIN(LA1_GAIN), .LA1_FZ_HZ(LA1_FZ_HZ),
        .LA1_F0_HZ(LA1_F0_HZ), .LA1_Q(LA1_Q), .LA1_SWING_V(LA1_SWING_V),
        .LA1_SHAPE_NUM(LA1_SHAPE_NUM), .LA1_SHAPE_DEN(LA1_SHAPE_DEN),
        .LA1_SLEW_V_PER_S(LA1_SLEW_V_PER_S),
        .LA2_GAIN(LA2_GAIN), .LA2_FZ_HZ(LA2_FZ_HZ), .LA2_F0_HZ(LA2_F0_HZ),
        .LA2_Q(LA2_Q), .LA2_SWING_V(LA2_SWING_V),
        .LA2_SHAPE_NUM(LA2_SHAPE_NUM), .LA2_SHAPE_DEN(LA2_SHAPE_DEN),
        .LA2_SLEW_V_PER_S(LA2_SLEW_V_PER_S),
        .LA3_GAIN(LA3_GAIN), .LA3_FZ_HZ(LA3_FZ_HZ), .LA3_F0_HZ(LA3_F0_HZ),
        .LA3_Q(LA3_Q), .LA3_SWING_V(LA3_SWING_V),
        .LA3_SHAPE_NUM(LA3_SHAPE_NUM), .LA3_SHAPE_DEN(LA3_SHAPE_DEN),
        .LA3_SLEW_V_PER_S(LA3_SLEW_V_PER_S),
        .LA4_GAIN(LA4_GAIN), .LA4_FZ_HZ(LA4_FZ_HZ), .LA4_F0_HZ(LA4_F0_HZ),
        .LA4_Q(LA4_Q), .LA4_SWING_V(LA4_SWING_V),
        .LA4_SHAPE_NUM(LA4_SHAPE_NUM), .LA4_SHAPE_DEN(LA4_SHAPE_DEN),
        .LA4_SLEW_V_PER_S(LA4_SLEW_V_PER_S),
        .DRV_GAIN(DRV_GAIN), .DRV_FZ_HZ(DRV_FZ_HZ), .DRV_F0_HZ(DRV_F0_HZ),
        .DRV_Q(DRV_Q), .DRV_SWING_V(DRV_SWING_V),
        .DRV_SHAPE_NUM(DRV_SHAPE_NUM), .DRV_SHAPE_DEN(DRV_SHAPE_DEN),
        .DCC_CORNER_HZ(DCC_CORNER_HZ), .OSC_CORNER_HZ(OSC_CORNER_HZ),
        .DCC_TRACK_CORNER_HZ(DCC_TRACK_CORNER_HZ),
        .OSC_TRACK_CORNER_HZ(OSC_TRACK_CORNER_HZ),
        .DCC_FILTER_HZ(DCC_FILTER_HZ), .DCC_TRACK_FILTER_HZ(DCC_TRACK_FILTER_HZ),
        .OSC_LOOP_GAIN(OSC_LOOP_GAIN),
        .IMEAN_A(IMEAN_A), .STEP_S(STEP_PS * 1.0e-12)
    ) dut (
        .clock(clock), .track(track), .photocurrent(photocurrent), .out(out)
    );
