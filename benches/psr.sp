* ---------------------------------------------------------------------------
* psr.sp   Supply ripple as equivalent input current, 1 to 200 MHz
* ---------------------------------------------------------------------------
.param imean=100u
.include ../build/spice/krait_rx.spice
.include fixture.sp

Vdd   VDD  0   DC {vdd} AC 10m
Iphoto pd_k IN DC {imean} AC 0

.control
op

* 10 mV on the supply alone
ac dec 40 1meg 200meg
let ripple = abs(v(outp) - v(outn))
let ripple_out = ripple

* photocurrent alone
alter vdd acmag = 0
alter iphoto acmag = 1
ac dec 40 1meg 200meg
let signal = abs(v(outp) - v(outn))

* divide point by point
let equivalent = ac1.ripple_out / signal
let peak = vecmax(equivalent) * 1e6
echo "in_peak_ua = $&peak"
.endc
.end
