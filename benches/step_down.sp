* ---------------------------------------------------------------------------
* step_down.sp   Light lost while tracking: LOS and return to acquisition
* ---------------------------------------------------------------------------
.param imean=200u ipp=20u rate=1e9
.param light_bits=1600 stop_bits=2200
.csparam step={light_bits/rate}
.csparam stop={stop_bits/rate}
.csparam vsup={vdd}
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include ../build/stim/step_down.inc
.include fixture.sp
.include logic_running.sp

* logic running with squelch enabled
.param clock_start=3n released=1 squelch_enable=1

Vdd    VDD  0   {vdd}
xphoto pd_k IN  step_down_source imean={imean} ipp={ipp} rate={rate} edge=100p

.save v(los) v(xdut.track) v(xdut.la4_p) v(xdut.la4_n)

.control
* 50 ps read LOS and the return to acquisition as 20 ps did at tt
tran 2p $&stop 0 50p

let half = $&vsup / 2

* the loops must be tracking when the light goes, or no figure is printed
meas tran track_before find v(xdut.track) at=$&step
if track_before < $&half
  echo "step_down: the loops are not tracking when the light goes"
else
  meas tran los_rise when v(los)=$&half rise=1 from=$&step
  let los_us = (los_rise - $&step) * 1e6
  echo "step_los_us = $&los_us"
  meas tran track_off when v(xdut.track)=$&half fall=1 from=$&step
  let lag_ns = (track_off - los_rise) * 1e9
  echo "acquire_lag_ns = $&lag_ns"
end
.endc
.end
