* ---------------------------------------------------------------------------
* sigdet.sp   Signal detector levels and response times in the chain
* ---------------------------------------------------------------------------
.param imean=10u code=0 rate=1e9
.param timing=1 levels=1
.param afirst=16u asecond=4u tswitch=500n
.csparam code={code}
.csparam timing={timing}
.csparam levels={levels}
.csparam vsup={vdd}
.include ../build/spice/krait_rx.spice
.include ../build/stim/los_levels.inc
.include fixture.sp
.include logic_held.sp

Vdd    VDD    0      {vdd}

* PRBS7 of unit amplitude, scaled by an amplitude profile
xunit  0      unit   unit_source rate={rate} edge=100p
Runit  unit   0      1
Vamp   amp    0      PWL(0 {afirst} {tswitch} {afirst} {tswitch+1n} {asecond})
Bphoto pd_k   IN     I = {imean} + 0.5*v(amp)*v(unit)

.save v(xdut.det_lo) v(xdut.det_hi) v(xdut.xsigdet.s_lp) v(xdut.xsigdet.a_lp) v(xdut.xsigdet.d_lp)

.control
let vhalf = $&vsup / 2
set vhalf = "$&vhalf"

* level code on LOS_LEVEL1 and LOS_LEVEL0
let code = $&code
let bit1 = floor(code / 2)
let bit0 = code - 2 * bit1
let level1 = bit1
let level0 = bit0
alterparam level1 = $&level1
alterparam level0 = $&level0
let code_factor = 1.41 ^ code
set code_factor = "$&code_factor"

* ---------------------------------------------------------------------------
* Response times: 16 uA p-p from the start, then 4 uA p-p or none from 500 ns
* ---------------------------------------------------------------------------
if $&timing > 0
  alterparam afirst = 16u
  alterparam asecond = 4u
  alterparam tswitch = 500n
  reset
  tran 20p 1000n 0 20p

  meas tran hi_rise when v(xdut.det_hi)=$vhalf rise=1
  meas tran lo_fall when v(xdut.det_lo)=$vhalf fall=1 from=500n
  let det_hi_rise_ns = hi_rise * 1e9
  let det_lo_fall_4u_ns = (lo_fall - 500n) * 1e9
  echo "det_hi_rise_ns = $&det_hi_rise_ns"
  echo "det_lo_fall_4u_ns = $&det_lo_fall_4u_ns"

  meas tran s16 avg v(xdut.xsigdet.s_lp) from=400n to=500n
  meas tran s4 avg v(xdut.xsigdet.s_lp) from=900n to=1000n
  meas tran ra avg v(xdut.xsigdet.a_lp) from=400n to=500n
  meas tran rd avg v(xdut.xsigdet.d_lp) from=400n to=500n
  set s16 = "$&s16"
  set s4 = "$&s4"
  set ra = "$&ra"
  set rd = "$&rd"

  alterparam asecond = 0
  reset
  tran 20p 900n 0 20p
  meas tran lo_fall when v(xdut.det_lo)=$vhalf fall=1 from=500n
  let det_lo_fall_0_ns = (lo_fall - 500n) * 1e9
  echo "det_lo_fall_0_ns = $&det_lo_fall_0_ns"

  * rectified levels above the level with no modulation
  meas tran s0 avg v(xdut.xsigdet.s_lp) from=850n to=900n
  let rect_16u_mv = ($s16 - s0) * 1e3
  let rect_4u_mv = ($s4 - s0) * 1e3
  let ref_assert_mv = ($ra - s0) * 1e3
  let ref_deassert_mv = ($rd - s0) * 1e3
  echo "rect_16u_mv = $&rect_16u_mv"
  echo "rect_4u_mv = $&rect_4u_mv"
  echo "ref_assert_mv = $&ref_assert_mv"
  echo "ref_deassert_mv = $&ref_deassert_mv"
end

* ---------------------------------------------------------------------------
* Level searches, bisection on a log scale
* ---------------------------------------------------------------------------
* The assert level is where DET_LO falls, so each trial starts at 16 uA p-p
* (scaled with the code) and steps down to the trial amplitude at 200 ns. The
* deassert level is where DET_HI rises, so each trial starts from no signal.
* Six halvings of a range of 3 leave 1.7%.
if $&levels > 0
  let low = 3.5u * $code_factor
  let high = 10.5u * $code_factor
  set lower = "$&low"
  set upper = "$&high"
  set lower_end = "$lower"
  set upper_end = "$upper"
  let start = 16u * $code_factor
  alterparam afirst = $&start
  alterparam tswitch = 200n
  repeat 6
    let trial = sqrt($lower * $upper)
    set trial = "$&trial"
    alterparam asecond = $trial
    reset
    tran 20p 450n 0 20p
    meas tran lo_end avg v(xdut.det_lo) from=430n to=450n
    if lo_end > $vhalf
      set upper = "$trial"
    else
      set lower = "$trial"
    end
  end
  if $lower = $lower_end
    echo "sigdet: assert level below the search range"
  else
    if $upper = $upper_end
      echo "sigdet: assert level above the search range"
    else
      let assert_ua = sqrt($lower * $upper) * 1e6
      echo "assert_ua = $&assert_ua"
      set assert = "$&assert_ua"
    end
  end

  let low = 5.5u * $code_factor
  let high = 16.5u * $code_factor
  set lower = "$&low"
  set upper = "$&high"
  set lower_end = "$lower"
  set upper_end = "$upper"
  alterparam tswitch = 100n
  repeat 6
    let trial = sqrt($lower * $upper)
    set trial = "$&trial"
    alterparam afirst = $trial
    alterparam asecond = $trial
    reset
    tran 20p 250n 0 20p
    meas tran hi_end avg v(xdut.det_hi) from=230n to=250n
    if hi_end > $vhalf
      set upper = "$trial"
    else
      set lower = "$trial"
    end
  end
  if $lower = $lower_end
    echo "sigdet: deassert level below the search range"
  else
    if $upper = $upper_end
      echo "sigdet: deassert level above the search range"
    else
      let deassert_ua = sqrt($lower * $upper) * 1e6
      echo "deassert_ua = $&deassert_ua"
      if $?assert
        let hysteresis = deassert_ua / $assert
        echo "hysteresis = $&hysteresis"
      end
    end
  end
end
.endc
.end
