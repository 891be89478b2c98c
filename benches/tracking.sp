* ---------------------------------------------------------------------------
* tracking.sp   2^15-1 window after the loops have switched to tracking
* ---------------------------------------------------------------------------
* The stream starts window_first bits ahead of the measured window. LOS
* clears near 0.3 us and the loops change to tracking 1 us later. They keep
* the wander of acquisition at that moment and lose it with the tracking
* time constant of about 3 us, so the window starts 3.7 us after the change,
* where the loops track as in steady state. With
* released=0 the logic stays in reset and the same window runs in
* acquisition. seed_window=1 takes the window right after the all-ones seed
* in place of the one that the model finds worst, 1600 bits into its stream,
* for runs that hold one mode from the start.
.param imean=100u ipp=20u rate=1e9
.param seed_window=0 window_bits=600
.param window_first={seed_window > 0 ? 1600 : 5000}
.csparam rate={rate}
.csparam window_start={window_first/rate}
.csparam window_first={window_first}
.csparam window_bits={window_bits}
.csparam stop={(window_first+window_bits+6)/rate}
.csparam seed_window={seed_window}
.csparam vsup={vdd}
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include ../build/stim/track15_worst.inc
.include ../build/stim/track15_seed.inc
.include fixture.sp
.include logic_running.sp

* logic running, squelch disabled
.param clock_start=3n released=1
.csparam released={released}

Vdd     VDD  0   {vdd}
xworst  pd_k IN  track15_worst_source imean={imean*(1-seed_window)} ipp={ipp*(1-seed_window)} rate={rate} edge=100p
xseed   pd_k IN  track15_seed_source imean={imean*seed_window} ipp={ipp*seed_window} rate={rate} edge=100p

.save v(outp) v(outn) v(xdut.track)

.control
* 50 ps read the eye 0.6 mV and the jitter 0.0001 UI apart from 20 ps at
* tt, in half the time (note "Long benches at a 50 ps step")
tran 2p $&stop 0 50p

* the loops must be tracking over the whole window, or no eye is measured
let half = $&vsup / 2
let ready = 1
if $&released > 0
  meas tran track_least min v(xdut.track) from=$&window_start to=$&stop
  if track_least < $&half
    echo "tracking: the loops are not tracking over the whole window"
    let ready = 0
  end
end

if ready > 0
  let out = v(outp) - v(outn)
  set wr_singlescale
  set wr_vecnames
  wrdata eye_wave.txt out
  echo "rate $&rate" > eye_setup.txt
  echo "pattern 15" >> eye_setup.txt
  if $&seed_window > 0
    echo "offset $&track15_seed_source_offset" >> eye_setup.txt
  else
    echo "offset $&track15_worst_source_offset" >> eye_setup.txt
  end
  echo "preamble $&window_first" >> eye_setup.txt
  echo "bits $&window_bits" >> eye_setup.txt
end
.endc
.end
