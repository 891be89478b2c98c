* ---------------------------------------------------------------------------
* step_up.sp   Light returns from dark: LOS, squelch release and eye
* ---------------------------------------------------------------------------
.param imean=200u ipp=20u rate=1e9
* The eye runs to 2.5 us, 0.75 us past the change to tracking. 3.5 us read
* the same eye, jitter and errors at tt and slow.
.param dark_bits=100 stop_bits=2500
.csparam rate={rate}
.csparam step={dark_bits/rate}
.csparam stop={stop_bits/rate}
.csparam stop_bits={stop_bits}
.csparam vsup={vdd}
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include ../build/stim/step_up.inc
.include fixture.sp
.include logic_running.sp

* logic running with squelch enabled
.param clock_start=3n released=1 squelch_enable=1

Vdd    VDD  0   {vdd}
xphoto pd_k IN  step_up_source imean={imean} ipp={ipp} rate={rate} edge=100p

.save v(outp) v(outn) v(los) v(xdut.track)

.control
* 50 ps read the eye 0.4 mV and the jitter 0.0008 UI apart from 20 ps at
* tt, in about half the time (note "Long benches at a 50 ps step")
tran 2p $&stop 0 50p

let half = $&vsup / 2
let out = v(outp) - v(outn)

* LOS clears once the dark-current loop has caught up with the light
meas tran los_clear when v(los)=$&half fall=last from=$&step
let clear_us = (los_clear - $&step) * 1e6
echo "step_clear_us = $&clear_us"
meas tran track_on when v(xdut.track)=$&half rise=1 from=los_clear
let track_us = (track_on - $&step) * 1e6
echo "step_track_us = $&track_us"

* eye from 100 ns after LOS falls to the end, across the change of mode
let first_bit = ceil((los_clear + 100n) * $&rate)
let measured_bits = $&stop_bits - 6 - first_bit
set wr_singlescale
set wr_vecnames
wrdata eye_wave.txt out
echo "rate $&rate" > eye_setup.txt
echo "preamble $&first_bit" >> eye_setup.txt
echo "bits $&measured_bits" >> eye_setup.txt
.endc
.end
