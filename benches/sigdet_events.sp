* ---------------------------------------------------------------------------
* sigdet_events.sp   Signal detector under mean steps, long runs and ramps
* ---------------------------------------------------------------------------
* case 1: mean from dark to 200 uA at 100 ns, no modulation
* case 2: mean from 200 uA to dark at 100 ns, no modulation
* case 3: 16 uA p-p on imean with 72 equal bits from 300 ns
* case 4: amplitude ramp from 3 to 15 uA p-p over 1.2 us, on imean
.param imean=10u case=1 rate=1e9
.param mean0=10u mean1=10u tstep=100n
.param amp0=0 amp1=0 tramp=1n
.param trun=300n bits=72
.csparam case={case}
.csparam vsup={vdd}
.csparam imean={imean}
.include ../build/spice/krait_rx.spice
.include ../build/stim/los_levels.inc
.include fixture.sp
.include logic_held.sp

Vdd    VDD    0      {vdd}

* PRBS7 of unit amplitude, a window that holds it at one, mean and amplitude
xunit  0      unit   unit_source rate={rate} edge=100p
Runit  unit   0      1
Vwin   win    0      PWL(0 0 {trun} 0 {trun+100p} 1 {trun+bits/rate} 1 {trun+bits/rate+100p} 0)
Vmean  mean   0      PWL(0 {mean0} {tstep} {mean0} {tstep+10n} {mean1})
Vamp   amp    0      PWL(0 {amp0} {tramp} {amp1})
Bphoto pd_k   IN     I = v(mean) + 0.5*v(amp)*(v(unit)*(1 - v(win)) + v(win))

.save v(xdut.det_lo) v(xdut.det_hi) v(xdut.la2_p) v(xdut.la2_n) v(xdut.xsigdet.s_lp) v(xdut.xsigdet.a_lp)

.control
let vhalf = $&vsup / 2
set vhalf = "$&vhalf"
let caseno = $&case

* ---------------------------------------------------------------------------
* Mean steps: DET_LO must read no signal once the coupling has settled
* ---------------------------------------------------------------------------
if caseno < 3
  if caseno = 1
    alterparam mean0 = 0
    alterparam mean1 = 200u
  else
    alterparam mean0 = 200u
    alterparam mean1 = 0
  end
  reset
  tran 20p 2500n 0 20p

  * la2 railed: its differential swing well past the linear range
  let la2 = abs(v(xdut.la2_p) - v(xdut.la2_n))
  meas tran la2_peak max la2 from=100n to=2500n
  let la2_peak_mv = la2_peak * 1e3
  echo "la2_peak_mv = $&la2_peak_mv"

  * last time DET_LO is high, from the step
  let lo_high = v(xdut.det_lo) gt $vhalf
  let lo_clear_ns = 0
  if vecmax(lo_high) > 0.5
    meas tran lo_last_high when lo_high=0.5 fall=last
    let lo_clear_ns = (lo_last_high - 100n) * 1e9
  end
  meas tran lo_end avg v(xdut.det_lo) from=2400n to=2500n
  let det_lo_end = lo_end / $&vsup
  echo "det_lo_clear_ns = $&lo_clear_ns"
  echo "det_lo_end = $&det_lo_end"
end

* ---------------------------------------------------------------------------
* 72 equal bits at 16 uA p-p: longest time that DET_LO spends low
* ---------------------------------------------------------------------------
if caseno = 3
  alterparam mean0 = $&imean
  alterparam mean1 = $&imean
  alterparam amp0 = 16u
  alterparam amp1 = 16u
  reset
  tran 20p 600n 0 20p
  * total time low after DET_LO first rises
  meas tran lo_up when v(xdut.det_lo)=$vhalf rise=1
  let lo_high = v(xdut.det_lo) gt $vhalf
  meas tran lo_after avg lo_high from=$&lo_up to=600n
  let lo_low_ns = (1 - lo_after) * (600n - lo_up) * 1e9
  meas tran s_run_min min v(xdut.xsigdet.s_lp) from=300n to=450n
  meas tran ref_assert avg v(xdut.xsigdet.a_lp) from=300n to=450n
  let run_margin_mv = (s_run_min - ref_assert) * 1e3
  echo "det_lo_run_low_ns = $&lo_low_ns"
  echo "run_margin_mv = $&run_margin_mv"
end

* ---------------------------------------------------------------------------
* Slow amplitude ramp through both levels: edges of DET_LO and DET_HI
* ---------------------------------------------------------------------------
if caseno = 4
  alterparam mean0 = $&imean
  alterparam mean1 = $&imean
  alterparam amp0 = 3u
  alterparam amp1 = 15u
  alterparam tramp = 1200n
  reset
  tran 20p 1200n 0 20p
  let lo_high = v(xdut.det_lo) gt $vhalf
  let hi_high = v(xdut.det_hi) gt $vhalf
  let last = length(lo_high) - 1
  let lo_step = abs(lo_high[1,last] - lo_high[0,last - 1])
  let hi_step = abs(hi_high[1,last] - hi_high[0,last - 1])
  let det_lo_edges = mean(lo_step) * last
  let det_hi_edges = mean(hi_step) * last
  echo "det_lo_edges = $&det_lo_edges"
  echo "det_hi_edges = $&det_hi_edges"

  * amplitude at the first rise of each, which lags the ramp by the filter
  if vecmax(lo_high) > 0.5
    meas tran lo_up when v(xdut.det_lo)=$vhalf rise=1
    let ramp_lo_ua = 3 + 12 * lo_up / 1200n
    echo "ramp_lo_ua = $&ramp_lo_ua"
  end
  if vecmax(hi_high) > 0.5
    meas tran hi_up when v(xdut.det_hi)=$vhalf rise=1
    let ramp_hi_ua = 3 + 12 * hi_up / 1200n
    echo "ramp_hi_ua = $&ramp_hi_ua"
  end
end
.endc
.end
