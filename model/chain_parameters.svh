// -----------------------------------------------------------------------------
// chain_parameters.svh   Chain parameters of the model testbenches
// -----------------------------------------------------------------------------

// Set with -P on the testbench, from a parameter file that names each one
    parameter real TIA_ZT_OHM    = 0.0;
    parameter real TIA_FZ_HZ     = 0.0;
    parameter real TIA_F0_HZ     = 0.0;
    parameter real TIA_Q         = 0.0;
    parameter real LA1_GAIN      = 0.0;
    parameter real LA1_FZ_HZ     = 0.0;
    parameter real LA1_F0_HZ     = 0.0;
    parameter real LA1_Q         = 0.0;
    parameter real LA1_SWING_V   = 0.0;
    parameter real LA1_SHAPE_NUM = 0.0;
    parameter real LA1_SHAPE_DEN = 0.0;
    parameter real LA1_SLEW_V_PER_S = 0.0;
    parameter real LA2_GAIN      = 0.0;
    parameter real LA2_FZ_HZ     = 0.0;
    parameter real LA2_F0_HZ     = 0.0;
    parameter real LA2_Q         = 0.0;
    parameter real LA2_SWING_V   = 0.0;
    parameter real LA2_SHAPE_NUM = 0.0;
    parameter real LA2_SHAPE_DEN = 0.0;
    parameter real LA2_SLEW_V_PER_S = 0.0;
    parameter real LA3_GAIN      = 0.0;
    parameter real LA3_FZ_HZ     = 0.0;
    parameter real LA3_F0_HZ     = 0.0;
    parameter real LA3_Q         = 0.0;
    parameter real LA3_SWING_V   = 0.0;
    parameter real LA3_SHAPE_NUM = 0.0;
    parameter real LA3_SHAPE_DEN = 0.0;
    parameter real LA3_SLEW_V_PER_S = 0.0;
    parameter real LA4_GAIN      = 0.0;
    parameter real LA4_FZ_HZ     = 0.0;
    parameter real LA4_F0_HZ     = 0.0;
    parameter real LA4_Q         = 0.0;
    parameter real LA4_SWING_V   = 0.0;
    parameter real LA4_SHAPE_NUM = 0.0;
    parameter real LA4_SHAPE_DEN = 0.0;
    parameter real LA4_SLEW_V_PER_S = 0.0;
    parameter real DRV_GAIN      = 0.0;
    parameter real DRV_FZ_HZ     = 0.0;
    parameter real DRV_F0_HZ     = 0.0;
    parameter real DRV_Q         = 0.0;
    parameter real DRV_SWING_V   = 0.0;
    parameter real DRV_SHAPE_NUM = 0.0;
    parameter real DRV_SHAPE_DEN = 0.0;
    parameter real DCC_CORNER_HZ       = 0.0;
    parameter real OSC_CORNER_HZ       = 0.0;
    parameter real DCC_TRACK_CORNER_HZ = 0.0;
    parameter real OSC_TRACK_CORNER_HZ = 0.0;
    parameter real DCC_FILTER_HZ       = 0.0;
    parameter real DCC_TRACK_FILTER_HZ = 0.0;
    parameter real OSC_LOOP_GAIN       = 0.0;
