* los_ctrl in d_cosim with Icarus
* Runs in a folder that holds los_ctrl.vvp, built as the Makefile builds it.

* -----------------------------------------------------------------------------
* Bridges and logic
* -----------------------------------------------------------------------------
* XSPICE bridges and d_cosim default to 1 ns, so every delay and edge is set.
* The adc_bridge's unknown band (0.6 to 1.2 V) is left wide on purpose, so
* the wrapper's hold of the last known level is in the path.
.model logic      d_cosim simulation="ivlng" sim_args=["los_ctrl.vvp"] delay=1p
.model to_digital adc_bridge(in_low=0.6 in_high=1.2 rise_delay=1p fall_delay=1p)
.model to_analog  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

abridge [clk rst_n sq_en det_lo det_hi] [d_clk d_rst_n d_sq_en d_det_lo d_det_hi] to_digital
alogic  [d_clk d_rst_n d_sq_en d_det_lo d_det_hi] [d_los d_sq d_track] logic
aout    [d_los d_sq d_track] [los sq track] to_analog

Rlos   los   0 100k
Rsq    sq    0 100k
Rtrack track 0 100k

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* 40 MHz clock whose rising edges cross 0.9 V at 12.55 ns + k 25 ns. Each
* detector input moves 1.05 ns after an edge, so its first sample is one
* period later and LOS follows exactly 10 periods after the move.
Vclk   clk    0 PULSE(0 1.8 12.5n 100p 100p 12.4n 25n)
Vrst   rst_n  0 PWL(0 0 105n 0 105.1n 1.8)
Vsq    sq_en  0 DC 1.8
Vlo    det_lo 0 PWL(0 0 413.55n 0 413.65n 1.8 2013.55n 1.8 2013.65n 0)
Vhi    det_hi 0 PWL(0 0 513.55n 0 513.65n 1.8 2013.55n 1.8 2013.65n 0)

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
.tran 50p 2400n
.control
run
meas tran los_reset_v   find v(los) at=5n
meas tran sq_reset_v    find v(sq) at=5n
meas tran track_reset_v find v(track) at=5n
meas tran hi_rise_s     when v(det_hi)=0.9 rise=1
meas tran lo_fall_s     when v(det_lo)=0.9 fall=1
meas tran los_fall_s    when v(los)=0.9 fall=1
meas tran los_rise_s    when v(los)=0.9 rise=1 td=1u
meas tran track_rise_s  when v(track)=0.9 rise=1
meas tran track_fall_s  when v(track)=0.9 fall=1
meas tran sq_rise_s     when v(sq)=0.9 rise=1
meas tran sq_fall_s     when v(sq)=0.9 fall=1
.endc
.end
