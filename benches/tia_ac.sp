* ---------------------------------------------------------------------------
* tia_ac.sp   TIA transimpedance at 50 MHz, loaded by la1
* ---------------------------------------------------------------------------
.param imean=100u
.include ../build/spice/krait_rx.spice
.include fixture.sp
.include logic_held.sp

Vdd   VDD  0   {vdd}
Iphoto pd_k IN DC {imean} AC 1

.control
op
ac lin 1 50meg 50meg
let zt = abs(v(xdut.tia_p) - v(xdut.tia_n))
echo "zt_ohm = $&zt"
.endc
.end
