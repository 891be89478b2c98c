* ---------------------------------------------------------------------------
* chain_ac.sp   Chain bandwidth and stage gains into the line load
* ---------------------------------------------------------------------------
.param imean=100u
.include ../build/spice/krait_rx.spice
.include fixture.sp
.include logic_held.sp

Vdd   VDD  0   {vdd}
Iphoto pd_k IN DC {imean} AC 1

.control
op
ac dec 100 10meg 20g

* upper -3 dB point against the 50 MHz gain
let chain = abs(v(outp) - v(outn))
meas ac zt50 find chain at=50meg
let corner = zt50 / sqrt(2)
meas ac f3db when chain=$&corner fall=1 from=50meg
if f3db > 0
  let bw = f3db / 1e6
  echo "bw_mhz = $&bw"
else
  echo "chain_ac: no -3 dB point found above 50 MHz"
end

* response curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata chain_response.txt chain

* stage gains at 50 MHz, since the offset loop leaves the limiters no DC gain
let tia   = abs(v(xdut.tia_p) - v(xdut.tia_n))
let la1   = abs(v(xdut.la1_p) - v(xdut.la1_n))
let la2   = abs(v(xdut.la2_p) - v(xdut.la2_n))
let la3   = abs(v(xdut.la3_p) - v(xdut.la3_n))
let la4   = abs(v(xdut.la4_p) - v(xdut.la4_n))
let gain1 = la1 / tia
let gain2 = la2 / la1
let gain3 = la3 / la2
let gain4 = la4 / la3
let gaind = chain / la4
meas ac la1_gain find gain1 at=50meg
meas ac la2_gain find gain2 at=50meg
meas ac la3_gain find gain3 at=50meg
meas ac la4_gain find gain4 at=50meg
meas ac drv_gain find gaind at=50meg
echo "chain_zt_ohm = $&zt50"
.endc
.end
