* ---------------------------------------------------------------------------
* imon.sp   Mean-current monitor error at three mean photocurrents
* ---------------------------------------------------------------------------
.param imean=10u
.include ../build/spice/krait_rx.spice
.include fixture.sp
.include logic_held.sp

Vdd    VDD  0   {vdd}
Iphoto pd_k IN  DC {imean}

.control
let means = vector(3)
let means[0] = 10u
let means[1] = 50u
let means[2] = 200u
let targets = means / 10
let allowances = 0.05 * targets + 0.2u
let errors = vector(3)
let shorted = vector(3)
let offsets = vector(3)
let index = 0

* Vectors made before the first op stay visible after every later op, so
* each result goes straight into one of them.
while index < 3
  let mean = means[index]
  alter iphoto dc = $&mean
  alter rimon = 20e3
  op
  let errors[index] = abs(v(imon) / 20e3 - targets[index])
  let offsets[index] = v(xdut.tia_p) - v(xdut.tia_n)
  alter rimon = 1e-3
  op
  let shorted[index] = abs(v(imon) / 1e-3 - targets[index])
  let index = index + 1
end

let error_10u  = errors[0] * 1e6
let error_50u  = errors[1] * 1e6
let error_200u = errors[2] * 1e6
let error_max  = vecmax(errors) * 1e6
let share_max  = vecmax(errors / allowances)
let short_max  = vecmax(shorted) * 1e6
let offset_max = vecmax(abs(offsets)) * 1e3
echo "imon_10u_error_ua = $&error_10u"
echo "imon_50u_error_ua = $&error_50u"
echo "imon_200u_error_ua = $&error_200u"
echo "imon_error_ua = $&error_max"
echo "imon_allowance_used = $&share_max"
echo "imon_short_error_ua = $&short_max"
echo "dcc_offset_mv = $&offset_max"
.endc
.end
