* ---------------------------------------------------------------------------
* logic_held.sp   los_ctrl outputs held at their reset levels
* ---------------------------------------------------------------------------
* For decks of several analyses, which Icarus cannot serve, and which could
* not clock the logic anyway: LOS high, squelch off, acquisition. The
* fixture's track_forced still holds the track bridge high for tracking.
.model logic_high d_pullup
.model logic_low  d_pulldown

.subckt los_ctrl clk rst_n sq_en det_lo det_hi los sq track
Alos   los   logic_high
Asq    sq    logic_low
Atrack track logic_low
.ends los_ctrl
