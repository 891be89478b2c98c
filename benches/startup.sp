* ---------------------------------------------------------------------------
* startup.sp   Power-up until both loops settle
* ---------------------------------------------------------------------------
.param imean=100u
.param ramp=1u stop=20u
.csparam stop={stop}
.csparam ramp={ramp}
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include fixture.sp
.include logic_running.sp

Vdd    VDD  0   PWL(0 0 {ramp} {vdd})
Iphoto pd_k IN  DC {imean}

.save v(xdut.tia_p) v(xdut.tia_n) v(xdut.la4_p) v(xdut.la4_n)

.control
tran 1n $&stop 0 2n

* settled bands: 2 mV at the TIA output is about 1.2 uA at the input,
* 50 mV at la4 is about 1.6 mV at la1's input
let tia = v(xdut.tia_p) - v(xdut.tia_n)
let la4 = v(xdut.la4_p) - v(xdut.la4_n)
let last = length(time) - 1
let tia_end = tia[last]
let la4_end = la4[last]
let tia_error = abs(tia - tia_end) - 2m
let la4_error = abs(la4 - la4_end) - 50m

* a loop that ends away from balance has not settled: a railed loop leaves
* hundreds of mV, while the dark-current loop's own offset is a few mV
let ramp_end = $&ramp
let settle = ramp_end
if abs(tia_end) > 20m | abs(la4_end) > 100m
  echo "startup: a loop ends out of balance, tia $&tia_end V, la4 $&la4_end V"
  let settle = $&stop
else
  if vecmax(tia_error) > 0
    meas tran tia_settle when tia_error=0 cross=last
    if tia_settle > settle
      let settle = tia_settle
    end
  end
  if vecmax(la4_error) > 0
    meas tran la4_settle when la4_error=0 cross=last
    if la4_settle > settle
      let settle = la4_settle
    end
  end
end
let settle = settle * 1e6
echo "settle_us = $&settle"
.endc
.end
