* ---------------------------------------------------------------------------
* psr.sp   Supply ripple and settled offset as input current
* ---------------------------------------------------------------------------
.param imean=100u
.include ../build/spice/krait_rx.spice
.include fixture.sp
.include logic_held.sp

Vdd   VDD  0   DC {vdd} AC 10m
Iphoto pd_k IN DC {imean} AC 0

.control
op
let offset_out = v(outp) - v(outn)

* 10 mV on the supply alone
ac dec 40 1meg 200meg
let ripple = abs(v(outp) - v(outn))
let ripple_out = ripple

* photocurrent alone
alter vdd acmag = 0
alter iphoto acmag = 1
ac dec 40 1meg 200meg
let signal = abs(v(outp) - v(outn))
meas ac zt50 find signal at=50meg

* divide point by point
let equivalent = ac1.ripple_out / signal
let peak = vecmax(equivalent) * 1e6
echo "in_peak_ua = $&peak"

* rejection curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psr_response.txt equivalent

* settled output offset, referred to the input at 50 MHz
let offset = abs(op1.offset_out) / zt50 * 1e6
echo "offset_ua = $&offset"
.endc
.end
