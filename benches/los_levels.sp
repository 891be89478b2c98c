* ---------------------------------------------------------------------------
* los_levels.sp   Assert and deassert levels of the signal detector
* ---------------------------------------------------------------------------
* PRBS7 whose amplitude rises exponentially from 3.5 to 20 uA p-p over
* 1.2 us, holds for 100 ns and falls back over 1.2 us. DET_LO and DET_HI
* each switch once on the way up and once on the way down. The filter and
* comparator lag the ramp by some 60 ns, which reads about 11% high on the
* way up and as much low on the way down, so each level is the geometric
* mean of its two crossings. That mean also drops the comparators' own
* hysteresis of about 3 mV, which puts the assert level above and the
* deassert level below the ones that LOS acts on: the ratio printed is the
* smaller one. The logic stays in reset; the bench reads the detector.
* The level code comes from level1 and level0 of the fixture.
.param imean=10u rate=1e9 alow=3.5u ahigh=20u
.param tstart=150n tramp=1200n thold=100n
.csparam alow={alow}
.csparam ahigh={ahigh}
.csparam tstart={tstart}
.csparam tramp={tramp}
.csparam thold={thold}
.csparam vsup={vdd}
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include ../build/stim/los_levels.inc
.include fixture.sp
.include logic_running.sp

Vdd    VDD    0      {vdd}

* unit PRBS7 (+-1 V on 1 ohm), scaled by the amplitude ramp, on the mean
xunit  0      unit   unit_source rate={rate} edge=100p
Runit  unit   0      1
Bamp   amp    0      V = {alow} * exp(ln({ahigh}/{alow}) * min(max(time - {tstart}, 0),
+                        max({tramp} - max(time - {tstart} - {tramp} - {thold}, 0), 0)) / {tramp})
Bphoto pd_k   IN     I = {imean} + 0.5 * v(amp) * v(unit)

.save v(xdut.det_lo) v(xdut.det_hi) v(amp)

.control
let tend = $&tstart + 2 * $&tramp + $&thold
tran 10p $&tend 0 50p
let half = $&vsup / 2
let peak = $&tstart + $&tramp

* each output rises once on the way up and falls once on the way down
meas tran lo_up when v(xdut.det_lo)=$&half rise=1 from=$&tstart
meas tran lo_down when v(xdut.det_lo)=$&half fall=1 from=$&peak
meas tran hi_up when v(xdut.det_hi)=$&half rise=1 from=$&tstart
meas tran hi_down when v(xdut.det_hi)=$&half fall=1 from=$&peak
meas tran lo_up_ua find v(amp) at=lo_up
meas tran lo_down_ua find v(amp) at=lo_down
meas tran hi_up_ua find v(amp) at=hi_up
meas tran hi_down_ua find v(amp) at=hi_down

let assert_ua = sqrt(lo_up_ua * lo_down_ua) * 1e6
let deassert_ua = sqrt(hi_up_ua * hi_down_ua) * 1e6
let hysteresis = deassert_ua / assert_ua
let lag = sqrt(lo_up_ua / lo_down_ua)
echo "assert_ua = $&assert_ua"
echo "deassert_ua = $&deassert_ua"
echo "hysteresis = $&hysteresis"
echo "ramp_lag_ratio = $&lag"
.endc
.end
