* ---------------------------------------------------------------------------
* logic_running.sp   los_ctrl in Icarus by d_cosim
* ---------------------------------------------------------------------------
* Icarus's engine runs once in a process, so a deck that includes this view
* must run exactly one analysis.
.model los_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/los_ctrl.vvp"] delay=1p

.subckt los_ctrl clk rst_n sq_en det_lo det_hi los sq track
Alogic [clk rst_n sq_en det_lo det_hi] [los sq track] los_ctrl_cosim
.ends los_ctrl
